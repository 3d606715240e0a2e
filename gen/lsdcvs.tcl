# Topology "lsdcvs": the standard DCVS up-converter, 8 transistors.
#
#   I  inverter at VDDL:  A -> inb          (MPI source VDDL, MNI)
#   L  half latch:        MN3 gate inb, MP3 gate q, drains nq
#   R  half latch:        MN4 gate A,   MP4 gate nq, drains q
#   O  inverter at VDDH:  q -> X
#
# Parameters (um; totals over fingers):
#   wni wpi nfi lpi fpi    I: in nfi fingers (optional, 1), its pfet's gate
#                      length lpi and flavour fpi (optional: 0.15,
#                      pfet_01v8).  This pfet's source is at VDDL and its
#                      body at VDDH (the well plan), reverse-biased by
#                      VDDH - VDDL: in a schematic survey at 0.8 V it was
#                      the first device to fail at ss -40 C, and an lvt
#                      pfet (L >= 0.35) restored it (lsdcvslv)
#   wn3 nf3 wp3 nfp3 lp3   L: MN3 in nf3 fingers, MP3 in the first nfp3 of
#                          them (nfp3 <= nf3), gate length lp3
#   wn4 nf4 wp4 nfp4 lp4   R: likewise
#   wno wpo nfo        O
#   fp3 fp4 fn3 fn4    flavours of MP3, MP4, MN3, MN4 (optional; default
#                      pfet_01v8, nfet_01v8_lvt): an hvt or long latch pfet
#                      loses its fight to the input nfet sooner, so a lower
#                      VDDL converts (reports/vddl.md)
# Floorplan, left to right: I | L | R | O, each a stage of gen/stage.tcl.
# L and R are split stages (their pfet and nfet gates differ); R's pfet
# contact sits one met1 row above L's so the cross-coupling crosses on met1:
#   inb  li1 bar from I's drain to L's nfet contact
#   A    met1 on row_n from the input pad to R's nfet contact
#   q    met1 on row_p from R's drain to L's pfet contact; li1 bar to O
#   nq   met1 on row_p2 from L's drain to R's pfet contact
#   VDDL met2 strap, via and mcon onto I's pfet source

namespace eval lsdcvs {}

# The parameter table (gen/stage.tcl, "the parameter table"): the DCVS
# family's rows (gen/lsframe.tcl), nothing of its own.  I and O sit
# in the row's shared stage; L and R are split stages, R's pfet contact a
# met1 row higher (row_p2), so each has its own widest finger.
proc lsdcvs::_params {cell} {
    set t [ls::in_params]
    foreach s {3 4} { lappend t {*}[ls::half_params $s] }
    lappend t {*}[ls::out_params]
    return $t
}
proc lsdcvs::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lsdcvs::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

# stage specs, placed left to right; returns {W {I L R O}}
proc lsdcvs::_place {p} {
    set t [_params ""]
    return [ls::place_named [list I [ls::in_spec $t $p] \
        L [ls::half_spec $t $p 3 VPWR nq nq] R [ls::half_spec $t $p 4 VPWR q q] O [ls::out_spec $p q]]]
}

proc lsdcvs::width {cell p} { return [lindex [_place $p] 0] }

proc lsdcvs::_draw {cell p} {
    lassign [_place $p] W specs
    ls::frame $W
    foreach s {I L R O} { set st($s) [stage::draw [dict get $specs $s]] }
    set x(I) [dict get $st(I) x0]; set x(L) [dict get $st(L) x0]
    set x(R) [dict get $st(R) x0]; set x(O) [dict get $st(O) x0]
    set dL [lindex [stage::drains $st(L)] 0]
    set dR [lindex [stage::drains $st(R)] 0]

    set in  [stage::in_pad A $x(I)]
    # VDDL onto I's pfet sources: their li1 down to the row's middle, and
    # the strap's via on a met1 track low enough to keep m1_sp from the rail
    ls::vddl_taps $st(I)
    # inb: I's drain to L's nfet contact; nq and q drains joined on bar_y
    stage::out_bar inb $st(I) $x(L)
    stage::out_bar nq $st(L) [lindex [stage::drains $st(L)] end]
    stage::out_bar q $st(R) $x(O)
    stage::in_pad q $x(O)
    set out [stage::out_bar X $st(O)]
    # the crossings on met1
    paint::m1bar A  [tpl::get plan row_n]  [list $x(I) $x(R)]
    paint::m1bar q  [tpl::get plan row_p]  [list $x(L) $dR]
    paint::m1bar nq [tpl::get plan row_p2] [list $dL $x(R)]
    ls::ports $W $in $out
    return $W
}

