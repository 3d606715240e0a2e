# Sizing of trimsizer__buf_8: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__buf_8
    params {wn1 1.28 wp1 2.0 nf1 2 wn2 5.12 wp2 8.0 nf2 8}
    seed   {wn1 1.28 wp1 2.0 nf1 2 wn2 5.12 wp2 8.0 nf2 8}
}
