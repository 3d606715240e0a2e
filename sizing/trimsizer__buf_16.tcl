# Sizing of trimsizer__buf_16: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__buf_16
    params {wn1 2.56 wp1 4.0 nf1 4 wn2 10.24 wp2 16.0 nf2 16}
    seed   {wn1 2.56 wp1 4.0 nf1 4 wn2 10.24 wp2 16.0 nf2 16}
}
