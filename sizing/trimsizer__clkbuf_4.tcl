# Sizing of trimsizer__clkbuf_4: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkbuf_4
    params {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4}
    seed   {wn1 0.55 wp1 1.1 nf1 1 wn2 2.2 wp2 4.4 nf2 4}
}
