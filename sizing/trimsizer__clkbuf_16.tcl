# Sizing of trimsizer__clkbuf_16: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkbuf_16
    params {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16}
    seed   {wn1 2.2 wp1 4.4 nf1 4 wn2 8.8 wp2 17.6 nf2 16}
}
