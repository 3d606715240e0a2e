# Topology "lspass": the standard pass-gate up-converter, 6 transistors.
#
#   MN3  pass nfet, gate VDDL, between A and the internal node x
#   MP3  weak feedback pfet, VDDH to x, gate y (restores x to VDDH)
#   S1   inverter x -> y  (MP1 may be long: it must lose to MN1 while x sits
#        at VDDL - Vth)
#   S2   output inverter y -> X
#
# Parameters (um): wpass nfpass (MN3), wk lk (MP3, one finger),
#   wn1 wp1 nf1 nfp1 lp1 (S1), wn2 wp2 nf2 (S2).
# Floorplan: K | S1 | S2.  K is a split stage: MN3 below (its sources are
# the pin A, its drains x), MP3 above on K's first finger only; x crosses
# the middle on K's first drain and runs on bar_y to S1's pad.
#   VDDL met2 strap -> via -> MN3's gate contact (row_n)
#   y    met1 on row_p from S1's drain to MP3's gate contact

namespace eval lspass {}

proc lspass::_defaults {} {
    return {wpass 1.2 nfpass 2 wk 0.42 lk 0.15 wn1 2.4 wp1 0.42 nf1 4 nfp1 1 lp1 0.15 wn2 0.64 wp2 1.0 nf2 1}
}

proc lspass::_check {cell src p} {
    set who "$src: cell $cell"
    stage::need $who $p {wpass nfpass wk lk}
    lassign [stage::wmax 1] wnx wpx
    stage::check_nf $who $p nfpass
    stage::check_w $who $p wpass n nfpass $wnx
    stage::check_w $who $p wk p "" $wpx
    stage::check_l $who $p lk
    ls::check_tail $who $p
    return ""
}

proc lspass::_specs {p} {
    set l [dict get [tpl::get dev n] l]
    set k [dict create nf [dict get $p nfpass] nfp 1 ln $l lp [dict get $p lk] \
               wn [expr {[dict get $p wpass] / double([dict get $p nfpass])}] wp [dict get $p wk] \
               gn VDDL gp y sn A sp VPWR dn xi dp xi]
    return [concat [list $k] [ls::tail_specs $p]]
}

proc lspass::width {cell p} { return [lindex [ls::place [_specs $p]] 0] }

proc lspass::_draw {cell p} {
    lassign [ls::place [_specs $p]] W specs
    lassign $specs sk s1 s2
    ls::frame $W
    set k [stage::draw $sk]
    lassign [ls::draw_tail $s1 $s2] i1 i2 out
    set in [ls::pass_pin $k]
    set xk [dict get $k x0]
    # x: K's drains on bar_y to S1's pad
    stage::out_bar xi $k [dict get $i1 x0]
    ls::vddl_via $xk [tpl::get plan row_n]
    paint::m1bar y [tpl::get plan row_p] [list $xk [lindex [stage::drains $i1] 0]]
    ls::ports $W $in $out
    return $W
}
