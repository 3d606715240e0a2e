# What the three up-converter generators share (Magic Tcl): the row frame,
# the VDDL met2 strap and the ports.
#
# Well plan: every pfet, the VDDL-supplied ones included, sits in the cell's
# one VDDH nwell (body VPB).  A VDDL nwell would need nwell.2a (1.27 um) to the
# VDDH well on both sides plus its own tap: README.md gives the measured cost
# of the body bias this saves.
#
# Ports, in the order of the CDL and the extracted subcircuit:
#   A X VDDL VPWR VGND VPB VNB

namespace eval ls {}

# rails, wells, implant hints and the VDDL strap of a converter W um wide
proc ls::frame {W} {
    paint::rails $W
    paint::wells $W
    paint::hints $W
    paint::strap_m2 VDDL [tpl::get plan vddl_x] [tpl::get plan vddl_w]
}

# VDDL from the strap down to a pfet source column at x whose li1 starts at
# plo: the li1 grows down to the pad row's clearance and the via sits on the
# met1 track tap_y below the rail's clearance.
proc ls::vddl_tap {x plo} {
    ls::vddl_li $x $plo
    ls::vddl_via $x [tpl::get plan vddl_tap_y]
}
# VDDL onto every pfet source column of a drawn stage (sp VDDL): the first
# by ls::vddl_tap, the others by their own li1 and mcon on the same met1
# track, joined to the first's pad
proc ls::vddl_taps {info} {
    set y [tpl::get plan vddl_tap_y]
    set xs {}
    foreach c [dict get $info cols] {
        if {![dict get $c src] || ![dict exists $c p]} continue
        lassign [dict get $c p] - plo phi
        if {![llength $xs]} {
            ls::vddl_tap [dict get $c x] $plo
        } else {
            ls::vddl_li [dict get $c x] $plo
        }
        lappend xs [dict get $c x]
    }
    if {[llength $xs] > 1} { paint::m1bar VDDL $y $xs }
}
# a VDDL pfet source column's li1 grown down to the tap's met1 track
proc ls::vddl_li {x plo} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set y [tpl::get plan vddl_tap_y]
    set bot [expr {[tpl::get plan pad_y] + $hl + [tpl::get rule li_sp]}]
    if {$plo > $y - $hl} {
        paint::net VDDL locali [expr {$x - $hl}] $bot [expr {$x + $hl}] $plo
    }
}
# VDDL from the strap to an li1 point (x, y) of net VDDL: mcon at (x, y), via
# at (vddl_x, y), one met1 pad over both
proc ls::vddl_via {x y} {
    set xv [tpl::get plan vddl_x]
    paint::via_m2 VDDL $xv $y 0
    paint::m1bar VDDL $y [list $x]
    if {abs($x - $xv) > 1e-9} {
        set h [expr {[tpl::get rule mcon] / 2.0 + [tpl::get rule m1_enc]}]
        paint::net VDDL metal1 [expr {min($x, $xv)}] [expr {$y - $h}] [expr {max($x, $xv)}] [expr {$y + $h}]
    }
}

proc ls::ports {W in_rect out_rect} {
    set h  [tpl::get platform row_h]
    set hm [tpl::get platform rail_m1_hw]
    set xv [tpl::get plan vddl_x]
    set wv [expr {[tpl::get plan vddl_w] / 2.0}]
    paint::port A    1 locali {*}$in_rect input signal
    paint::port X    2 locali {*}$out_rect output signal
    paint::port VDDL 3 metal2 [expr {$xv - $wv}] 0 [expr {$xv + $wv}] $h inout power
    paint::port VPWR 4 metal1 0 [expr {$h - $hm}] $W [expr {$h + $hm}] inout power
    paint::port VGND 5 metal1 0 [expr {-$hm}] $W $hm inout ground
    paint::port VPB  6 nwell 0 [tpl::get platform nwell_y1] $W $h inout power
    paint::port VNB  7 pwell 0 0 $W [tpl::get platform nwell_y1] inout ground
    paint::rec_finish [dict create A {input signal} X {output signal} VDDL {inout power}]
    paint::device_hints $W
}

# An li1 rect grown left or right (never past lo..hi) until it holds an
# on-track mcon at height y: a pin the router can reach.
proc ls::to_track {rect lo hi} {
    lassign $rect x1 y1 x2 y2
    set mc2 [expr {[tpl::get rule mcon] / 2.0}]
    set p [tpl::get platform li_pitch]; set o [tpl::get platform li_offset]
    set best ""
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {$o + $k * $p}]
        if {$t - $mc2 < $lo - 1e-9} continue
        if {$t + $mc2 > $hi + 1e-9} break
        set nx1 [expr {min($x1, $t - $mc2)}]
        set nx2 [expr {max($x2, $t + $mc2)}]
        set grow [expr {($x1 - $nx1) + ($nx2 - $x2)}]
        if {$best eq "" || $grow < [lindex $best 0]} { set best [list $grow $nx1 $nx2] }
    }
    if {$best eq ""} { error "no li1 track within $lo..$hi for a pin (cell $paint::cell)" }
    return [list [lindex $best 1] $y1 [lindex $best 2] $y2]
}

# ---- the pass-gate family (lspass, lskeep) ---------------------------------------
# Their common end: S1, the inverter xi -> y that restores the internal
# node, and S2, the output inverter y -> X.  Specs from parameters wn1 wp1
# nf1 nfp1 lp1 and wn2 wp2 nf2.
proc ls::tail_specs {p} {
    set l [dict get [tpl::get dev n] l]
    set s1 [dict create nf [dict get $p nf1] nfp [dict get $p nfp1] ln $l lp [dict get $p lp1] \
                wn [expr {[dict get $p wn1] / double([dict get $p nf1])}] \
                wp [expr {[dict get $p wp1] / double([dict get $p nfp1])}] \
                gn xi gp xi sn VGND sp VPWR dn y dp y]
    set s2 [dict create nf [dict get $p nf2] ln $l lp $l \
                wn [expr {[dict get $p wn2] / double([dict get $p nf2])}] \
                wp [expr {[dict get $p wp2] / double([dict get $p nf2])}] \
                gn y gp y sn VGND sp VPWR dn X dp X]
    return [list $s1 $s2]
}
# The tail's rows of the parameter table: S1 is skewed, its pfet may have
# fewer fingers (nfp1 <= nf1) and a longer gate (lp1), so that it loses to
# the nfet while x sits at VDDL - Vth; S2 is a plain inverter.
proc ls::tail_params {} {
    set row0 [list 0]
    return [list \
        [list nf1 nf [dict create dev n default 4]] \
        [list nfp1 nf [dict create dev p le nf1 default 1]] \
        [list wn1 w [dict create dev n nf [list nf1] row $row0 pair wp1 default 2.4]] \
        [list wp1 w [dict create dev p nf [list nfp1] row $row0 default 0.42]] \
        [list lp1 l [dict create dev p default 0.15]] \
        [list nf2 nf [dict create dev n default 1]] \
        [list wn2 w [dict create dev n nf [list nf2] row $row0 pair wp2 default 0.64]] \
        [list wp2 w [dict create dev p nf [list nf2] row $row0 default 1.0]]]
}
# place specs left to right from col0 with diffusion breaks; returns
# {W specs} with each spec's x0 set
proc ls::place {specs} {
    set x [tpl::get plan col0]
    set out {}
    foreach s $specs {
        dict set s x0 $x
        lappend out $s
        set x [expr {[stage::xlast $s] + [tpl::get plan stage_gap]}]
    }
    set o [lindex $out end]
    set W [stage::cell_width [stage::xlast $o] [stage::col_x $o 1]]
    return [list $W $out]
}
# draw S1 and S2; returns {info1 info2 out_rect}
proc ls::draw_tail {s1 s2} {
    set i1 [stage::draw $s1]
    set i2 [stage::draw $s2]
    stage::in_pad xi [dict get $i1 x0]
    stage::out_bar y $i1 [dict get $i2 x0]
    stage::in_pad y [dict get $i2 x0]
    set out [stage::out_bar X $i2]
    return [list $i1 $i2 $out]
}
# The input pin of a pass device: the li1 of its source columns (net A),
# joined on met1 when there are several, column 0 widened to an li1 track.
proc ls::pass_pin {info} {
    set cols [dict get $info cols]
    set c0 [lindex $cols 0]
    lassign [dict get $c0 n] net lo hi
    set x0 [dict get $c0 x]
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set lim_hi [expr {[dict get [lindex $cols 1] x] - $hl - [tpl::get rule li_sp]}]
    set r [ls::to_track [list [expr {$x0 - $hl}] $lo [expr {$x0 + $hl}] $hi] [tpl::get plan edge_li] $lim_hi]
    paint::net A locali {*}$r
    set srcs {}
    foreach c $cols { if {[dict get $c src] && [dict exists $c n]} { lappend srcs [dict get $c x] } }
    if {[llength $srcs] > 1} {
        paint::m1bar A [tpl::snap [expr {($lo + $hi) / 2.0}]] $srcs
    }
    return $r
}

# ---- the DCVS family (lsdcvs, lsdiode, lsnres) --------------------------------------
# What the three share: I, the inverter at VDDL (A -> inb, its pfet's
# source on VDDL); the two halves of the latch, 3 (L: MN3 gate inb, node nq)
# and 4 (R: MN4 gate A, node q), split stages whose pfet contacts sit on
# row_p (L) and row_p2 (R); O, the output inverter at VDDH.  Each
# generator adds its own devices between them.
#
# The rows of the parameter table: I's, half s's (in the row its stage
# sits: ls::half_row), O's.
proc ls::in_params {} {
    set row0 [list 0]
    return [list \
        [list nfi nf [dict create dev n opt 1 default 1]] \
        [list wni w [dict create dev n nf [list nfi] row $row0 pair wpi default 0.42]] \
        [list wpi w [dict create dev p nf [list nfi] row $row0 default 0.42]] \
        [list lpi l [dict create dev p opt 1 default 0.15]] \
        [list fpi fl [dict create dev p w wpi l lpi opt 1 default pfet_01v8]]]
}
proc ls::half_row {s} {
    return [list 1 [tpl::get plan row_n] [tpl::get plan [expr {$s == 3 ? "row_p" : "row_p2"}]]]
}
proc ls::half_params {s} {
    set row [half_row $s]
    return [list \
        [list nf$s nf [dict create dev n default 2]] \
        [list nfp$s nf [dict create dev p le nf$s default 1]] \
        [list wn$s w [dict create dev n nf [list nf$s] row $row pair wp$s default 0.84]] \
        [list wp$s w [dict create dev p nf [list nfp$s] row $row default 0.42]] \
        [list lp$s l [dict create dev p default 0.15]] \
        [list fp$s fl [dict create dev p w wp$s l lp$s opt 1 default pfet_01v8]] \
        [list fn$s fl [dict create dev n w wn$s opt 1 default nfet_01v8_lvt]]]
}
proc ls::out_params {} {
    set row0 [list 0]
    return [list \
        [list nfo nf [dict create dev n default 1]] \
        [list wno w [dict create dev n nf [list nfo] row $row0 pair wpo default 0.64]] \
        [list wpo w [dict create dev p nf [list nfo] row $row0 default 1.0]]]
}
# The stage specs from point p of table t: I; half s with its pfet source
# net sp and its pfet and nfet drain nets dp, dn (the plain DCVS: VPWR and
# one node); O with input net in.
proc ls::in_spec {t p} {
    set l [dict get [tpl::get dev n] l]
    set nf [stage::value $t $p nfi]
    return [dict create nf $nf ln $l lp [stage::value $t $p lpi] \
                wn [expr {[dict get $p wni] / double($nf)}] wp [expr {[dict get $p wpi] / double($nf)}] \
                gn A gp A sn VGND sp VDDL dn inb dp inb fp [stage::value $t $p fpi]]
}
proc ls::half_spec {t p s sp dn dp} {
    set l [dict get [tpl::get dev n] l]
    lassign [expr {$s == 3 ? {inb q row_p} : {A nq row_p2}}] gn gp yp
    return [dict create nf [dict get $p nf$s] nfp [dict get $p nfp$s] ln $l lp [dict get $p lp$s] \
                wn [expr {[dict get $p wn$s] / double([dict get $p nf$s])}] \
                wp [expr {[dict get $p wp$s] / double([dict get $p nfp$s])}] \
                gn $gn gp $gp sn VGND sp $sp dn $dn dp $dp \
                fp [stage::value $t $p fp$s] fn [stage::value $t $p fn$s] \
                yn [tpl::get plan row_n] yp [tpl::get plan $yp]]
}
proc ls::out_spec {p in} {
    set l [dict get [tpl::get dev n] l]
    return [dict create nf [dict get $p nfo] ln $l lp $l \
                wn [expr {[dict get $p wno] / double([dict get $p nfo])}] \
                wp [expr {[dict get $p wpo] / double([dict get $p nfo])}] \
                gn $in gp $in sn VGND sp VPWR dn X dp X]
}
# place named specs {name spec ...} left to right from col0 with diffusion
# breaks; returns {W specs} with specs a dict by name, each with its x0
proc ls::place_named {named} {
    set names [dict keys $named]
    lassign [place [dict values $named]] W list
    set specs [dict create]
    foreach n $names s $list { dict set specs $n $s }
    return [list $W $specs]
}
