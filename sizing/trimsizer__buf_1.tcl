# Sizing of trimsizer__buf_1: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__buf_1
    params {wn1 0.42 wp1 0.63 nf1 1 wn2 0.64 wp2 1.0 nf2 1}
    seed   {wn1 0.42 wp1 0.63 nf1 1 wn2 0.64 wp2 1.0 nf2 1}
}
