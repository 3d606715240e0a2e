# Sizing of trimsizer__inv_8: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__inv_8
    params {wn1 5.12 wp1 8.0 nf1 8}
    seed   {wn1 5.12 wp1 8.0 nf1 8}
}
