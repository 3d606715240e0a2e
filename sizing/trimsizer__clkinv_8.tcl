# Sizing of trimsizer__clkinv_8: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkinv_8
    params {wn1 4.4 wp1 8.8 nf1 8}
    seed   {wn1 4.4 wp1 8.8 nf1 8}
}
