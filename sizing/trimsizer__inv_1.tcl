# Sizing of trimsizer__inv_1: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__inv_1
    params {wn1 0.64 wp1 1.0 nf1 1}
    seed   {wn1 0.64 wp1 1.0 nf1 1}
}
