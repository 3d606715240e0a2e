# Sizing of trimsizer__clkbuf_2: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkbuf_2
    params {wn1 0.42 wp1 0.84 nf1 1 wn2 1.1 wp2 2.2 nf2 2}
    seed   {wn1 0.42 wp1 0.84 nf1 1 wn2 1.1 wp2 2.2 nf2 2}
}
