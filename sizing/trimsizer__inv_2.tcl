# Sizing of trimsizer__inv_2: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__inv_2
    params {wn1 1.28 wp1 2.0 nf1 2}
    seed   {wn1 1.28 wp1 2.0 nf1 2}
}
