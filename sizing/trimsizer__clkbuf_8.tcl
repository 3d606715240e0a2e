# Sizing of trimsizer__clkbuf_8: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkbuf_8
    params {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8}
    seed   {wn1 1.1 wp1 2.2 nf1 2 wn2 4.4 wp2 8.8 nf2 8}
}
