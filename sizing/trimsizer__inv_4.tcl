# Sizing of trimsizer__inv_4: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__inv_4
    params {wn1 2.56 wp1 4.0 nf1 4}
    seed   {wn1 2.56 wp1 4.0 nf1 4}
}
