# Sizing of trimsizer__inv_16: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__inv_16
    params {wn1 10.24 wp1 16.0 nf1 16}
    seed   {wn1 10.24 wp1 16.0 nf1 16}
}
