# Sizing of trimsizer__buf_2: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__buf_2
    params {wn1 0.42 wp1 0.63 nf1 1 wn2 1.28 wp2 2.0 nf2 2}
    seed   {wn1 0.42 wp1 0.63 nf1 1 wn2 1.28 wp2 2.0 nf2 2}
}
