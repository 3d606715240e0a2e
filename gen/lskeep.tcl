# Topology "lskeep": the keeper pass-gate up-converter, 7 transistors: the
# pass-gate converter with its feedback pfet split in two (seed paper,
# "Study and Analysis of Level Converters under Various Load Condition": "the feedback transistor MP3 ... is split into two
# transistors MP3 and MP4"), read here as the keeper of dynamic logic: a
# minimum feedback pfet MP3 (gate y: the only load the keeper puts on y) in
# series with an always-on long pfet MP4 (gate VGND) that sets its weakness.
#
#   MN3  pass nfet, gate VDDL, A to x
#   MP3  pfet, gate y, from the intermediate node m to x
#   MP4  pfet, gate VGND, VDDH to m (length lk4)
#   S1   inverter x -> y, S2 output inverter y -> X
#
# Parameters (um): wpass nfpass (MN3), w3 (MP3), wk4 lk4 (MP4),
#   wn1 wp1 nf1 nfp1 lp1 (S1), wn2 wp2 nf2 (S2).
# Floorplan: K1 | K2 | S1 | S2.  K1 is a split stage: MN3 below, MP3 above
# on its first finger (MP3's source column is m).  K2 holds MP4 alone, its
# gate contact tied by li1 to the VGND rail.  m is contacted in both and
# joined on met1, so the intermediate node has contacts of its own (the
# must-fail case removes one).
#   x    met1 on row_n from K1's drain to S1's pad
#   y    met1 on row_p from S1's drain to MP3's gate contact
#   VDDL met2 strap -> via -> MN3's gate contact

namespace eval lskeep {}

# The parameter table (gen/stage.tcl, "the parameter table"): K1 is a split
# stage (MN3 in nfpass fingers, MP3 one finger), K2 holds MP4 alone in the
# shared row, then the common tail (ls::tail_params).
proc lskeep::_params {cell} {
    set row1 [list 1]
    set row0 [list 0]
    return [concat [list \
        [list nfpass nf [dict create dev n default 2]] \
        [list wpass w [dict create dev n nf [list nfpass] row $row1 default 1.2]] \
        [list w3 w [dict create dev p row $row1 default 0.42]] \
        [list wk4 w [dict create dev p row $row0 default 0.42]] \
        [list lk4 l [dict create dev p default 0.5]]] [ls::tail_params]]
}
proc lskeep::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lskeep::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

proc lskeep::_specs {p} {
    set l [dict get [tpl::get dev n] l]
    set k1 [dict create nf [dict get $p nfpass] nfp 1 ln $l lp $l \
                wn [expr {[dict get $p wpass] / double([dict get $p nfpass])}] wp [dict get $p w3] \
                gn VDDL gp y sn A sp m dn xi dp xi]
    set k2 [dict create nf 1 ln $l lp [dict get $p lk4] wn 0 wp [dict get $p wk4] \
                gn VGND gp VGND sp VPWR dp m]
    return [concat [list $k1 $k2] [ls::tail_specs $p]]
}

proc lskeep::width {cell p} { return [lindex [ls::place [_specs $p]] 0] }

proc lskeep::_draw {cell p} {
    lassign [ls::place [_specs $p]] W specs
    lassign $specs sk1 sk2 s1 s2
    ls::frame $W
    set k1 [stage::draw $sk1]
    set k2 [stage::draw $sk2]
    lassign [ls::draw_tail $s1 $s2] i1 i2 out
    set in [ls::pass_pin $k1]
    set x1 [dict get $k1 x0]
    set x2 [dict get $k2 x0]
    set hl [expr {[tpl::get rule licon] / 2.0}]
    # MP4's gate to the VGND rail
    paint::net VGND locali [expr {$x2 - $hl}] 0 [expr {$x2 + $hl}] [tpl::get plan pad_y]
    # x: K1's other drains on bar_y, then met1 to S1's pad
    set dk [stage::drains $k1]
    if {[llength $dk] > 1} { stage::out_bar xi $k1 [lindex $dk end] }
    paint::m1bar xi [tpl::get plan row_n] [list [lindex $dk 0] [dict get $i1 x0]]
    ls::vddl_via $x1 [tpl::get plan row_n]
    paint::m1bar y [tpl::get plan row_p] [list $x1 [lindex [stage::drains $i1] 0]]
    # m: MP3's source (K1 column 0) to MP4's drain (K2 column 1) on met1
    lassign [dict get [lindex [dict get $k1 cols] 0] p] - a1 b1
    lassign [dict get [lindex [dict get $k2 cols] 1] p] - a2 b2
    # (kept m1_sp clear of the VPWR rail)
    set ytop [expr {[tpl::get platform row_h] - [tpl::get platform rail_m1_hw] - [tpl::get rule m1_sp] \
                    - [tpl::get rule mcon] / 2.0 - [tpl::get rule m1_enc]}]
    set ym [tpl::snap [expr {min((max($a1, $a2) + min($b1, $b2)) / 2.0, $ytop)}]]
    paint::m1bar m $ym [list $x1 [dict get [lindex [dict get $k2 cols] 1] x]]
    ls::ports $W $in $out
    return $W
}

