# Sizing of trimsizer__buf_4: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__buf_4
    params {wn1 0.64 wp1 1.0 nf1 1 wn2 2.56 wp2 4.0 nf2 4}
    seed   {wn1 0.64 wp1 1.0 nf1 1 wn2 2.56 wp2 4.0 nf2 4}
}
