# Sizing of trimsizer__clkinv_4: first-principles seed (logical effort, beta
# ratio), before the loop.  Read by gen/build.tcl.
set sizing {
    cell   trimsizer__clkinv_4
    params {wn1 2.2 wp1 4.4 nf1 4}
    seed   {wn1 2.2 wp1 4.4 nf1 4}
}
