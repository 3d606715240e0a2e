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

# The parameter table (gen/stage.tcl, "the parameter table"): K is a split
# stage (MN3 in nfpass fingers, MP3 one finger), then the common tail
# (ls::tail_params).
proc lspass::_params {cell} {
    set row1 [list 1]
    return [concat [list \
        [list nfpass nf [dict create dev n default 2]] \
        [list wpass w [dict create dev n nf [list nfpass] row $row1 default 1.2]] \
        [list wk w [dict create dev p row $row1 default 0.42]] \
        [list lk l [dict create dev p default 0.15]]] [ls::tail_params]]
}
proc lspass::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lspass::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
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
