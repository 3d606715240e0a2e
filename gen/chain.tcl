# Topology "chain": a chain of CMOS inverter stages on one row.
# inv and clkinv are one stage, buf and clkbuf two.  After toolkit.tcl's
# device generators: _defaults, _check, _draw.
#
# Parameters (one flat dict, widths in um, totals over all fingers):
#   wn<i> wp<i> nf<i>   for stage i = 1..stages
#
# Floorplan of a stage (cell coordinates, all from tech/template.tcl):
#   contact columns c_k = x0 + k*pitch, k = 0..nf; gates between them.
#   Even columns are sources (li1 straps to the rails), odd columns drains
#   (one li1 strap from the nfet to the pfet contacts).  The drains join on a
#   horizontal li1 bar on met1 track bar_y; the gates join on a poly strap
#   at pad_y with the poly contact over column 0, whose li1 pad is the
#   stage's input.  A stage's bar runs right to the next stage's pad; stages
#   are separated by a diffusion break.

namespace eval chain {}

proc chain::_defaults {stages} {
    set d [dict create]
    for {set i 1} {$i <= $stages} {incr i} {
        dict set d wn$i 0.42
        dict set d wp$i 0.63
        dict set d nf$i 1
    }
    return $d
}

# Maximum width per finger for each device kind, from the row plan.
proc chain::wmax {kind} {
    if {$kind eq "n"} {
        return [expr {[tpl::get plan ynt_max] - [tpl::get plan ynb]}]
    }
    return [expr {[tpl::get plan ypt] - [tpl::get plan ypb_min]}]
}

# Check a parameter dict.  Returns "" or raises an error naming the source
# file, the cell, the parameter, its value and the limit.
proc chain::_check {cell src p} {
    set stages [cells::get $cell stages]
    set who "$src: cell $cell"
    for {set i 1} {$i <= $stages} {incr i} {
        foreach k [list wn$i wp$i nf$i] {
            if {![dict exists $p $k]} {
                error "$who: missing parameter '$k'"
            }
            if {![string is double -strict [dict get $p $k]]} {
                error "$who: parameter '$k' = '[dict get $p $k]' is not a number"
            }
        }
        set nf [dict get $p nf$i]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$who: parameter 'nf$i' = $nf must be a whole number >= 1"
        }
        foreach kind {n p} {
            set k w$kind$i
            set w [dict get $p $k]
            set dev [tpl::get dev $kind]
            set wmin [dict get $dev wmin]
            if {![tpl::on_grid $w]} {
                error "$who: parameter '$k' = $w is off the [tpl::grid] um manufacturing grid"
            }
            set wf [expr {$w / double($nf)}]
            if {![tpl::on_grid $wf]} {
                error "$who: parameter '$k' = $w over nf$i = $nf fingers gives $wf um per finger, off the [tpl::grid] um grid"
            }
            if {$wf < $wmin - 1e-9} {
                error "$who: parameter '$k' = $w over nf$i = $nf fingers gives $wf um per finger, below the [dict get $dev model] minimum $wmin um ([dict get $dev why])"
            }
            set wx [wmax $kind]
            if {$wf > $wx + 1e-9} {
                error "$who: parameter '$k' = $w over nf$i = $nf fingers gives $wf um per finger, more than the row holds ([format %.3f $wx] um): raise nf$i"
            }
        }
    }
    return ""
}

# Width of the cell in um (whole sites) for a parameter dict, without painting.
proc chain::width {cell p} {
    return [lindex [chain::_place [cells::get $cell stages] $p] 0]
}

# Column placement: returns {W stages_info} where stages_info is a list of
# {x0 nf pitch} per stage and W the cell width.
proc chain::_place {stages p} {
    set l [dict get [tpl::get dev n] l]
    set pitch [paint::pitch $l]
    set x [tpl::get plan col0]
    set info {}
    for {set i 1} {$i <= $stages} {incr i} {
        set nf [dict get $p nf$i]
        lappend info [list $x $nf $pitch]
        set xlast [expr {$x + $nf * $pitch}]
        set x [expr {$xlast + [tpl::get plan stage_gap]}]
    }
    set right [expr {$xlast + [tpl::get rule licon] / 2.0 + [tpl::get rule licon_enc] + [tpl::get plan edge_diff]}]
    set s [tpl::get platform site_w]
    set W [expr {ceil($right / $s - 1e-9) * $s}]
    # the last stage's output bar must reach an li1 track (see _draw)
    set c1 [expr {[lindex $info end 0] + $pitch}]
    set bx1 [expr {$c1 - [tpl::get rule li_w] / 2.0}]
    set t [paint::track_x_at_or_after [expr {$bx1 + [tpl::get rule mcon] / 2.0}]]
    while {$t + [tpl::get rule mcon] / 2.0 > $W - [tpl::get plan edge_li] + 1e-9} {
        set W [expr {$W + $s}]
    }
    return [list [tpl::snap $W] $info]
}

proc chain::_draw {cell p} {
    set stages  [cells::get $cell stages]
    set in_pin  [cells::get $cell in]
    set out_pin [cells::get $cell out]
    set l     [dict get [tpl::get dev n] l]
    set hl    [expr {[tpl::get rule licon] / 2.0}]
    set liw2  [expr {[tpl::get rule li_w] / 2.0}]
    set bary  [tpl::get plan bar_y]
    set pady  [tpl::get plan pad_y]
    set padhw [expr {$hl + [tpl::get rule li_enc2]}]
    set mc2   [expr {[tpl::get rule mcon] / 2.0}]

    lassign [_place $stages $p] W info
    paint::rails $W
    paint::wells $W
    paint::hints $W

    for {set i 1} {$i <= $stages} {incr i} {
        lassign [lindex $info [expr {$i - 1}]] x0 nf pitch
        set in  [expr {$i == 1 ? $in_pin : "n[expr {$i - 1}]"}]
        set out [expr {$i == $stages ? $out_pin : "n$i"}]
        set st [stage::draw [dict create x0 $x0 nf $nf ln $l lp $l \
                    wn [expr {[dict get $p wn$i] / double($nf)}] \
                    wp [expr {[dict get $p wp$i] / double($nf)}] \
                    gn $in gp $in sn VGND sp VPWR dn $out dp $out]]
        # the stage input: li1 pad over the poly contact, down to the bar row
        paint::net $in locali [expr {$x0 - $padhw}] [expr {$bary - $liw2}] [expr {$x0 + $padhw}] [expr {$pady + $hl}]
        # the stage output bar, from the first drain to the next stage's pad
        # (or, for the last stage, over every drain and on to an li1 track)
        set d [stage::drains $st]
        set bx1 [expr {[lindex $d 0] - $liw2}]
        set bx2 [expr {[lindex $d end] + $liw2}]
        if {$i < $stages} {
            set bx2 [expr {max($bx2, [lindex $info $i 0] + $liw2)}]
        } else {
            set t [paint::track_x_at_or_after [expr {$bx1 + $mc2}]]
            set bx2 [expr {max($bx2, $t + $mc2)}]
        }
        paint::net $out locali $bx1 [expr {$bary - $liw2}] $bx2 [expr {$bary + $liw2}]
        if {$i == 1} {
            paint::port $in_pin 1 locali [expr {$x0 - $padhw}] [expr {$bary - $liw2}] [expr {$x0 + $padhw}] [expr {$pady + $hl}] input signal
        }
        if {$i == $stages} {
            paint::port $out_pin 2 locali $bx1 [expr {$bary - $liw2}] $bx2 [expr {$bary + $liw2}] output signal
        }
    }
    paint::rec_finish [dict create $in_pin {input signal} $out_pin {output signal}]
    chain::_ports $W
    return $W
}

# Supply and body ports, in the order of our CDL: A Y VPWR VGND VPB VNB
proc chain::_ports {W} {
    set h  [tpl::get platform row_h]
    set hm [tpl::get platform rail_m1_hw]
    paint::port VPWR 3 metal1 0 [expr {$h - $hm}] $W [expr {$h + $hm}] inout power
    paint::port VGND 4 metal1 0 [expr {-$hm}] $W $hm inout ground
    paint::port VPB  5 nwell 0 [tpl::get platform nwell_y1] $W $h inout power
    paint::port VNB  6 pwell 0 0 $W [tpl::get platform nwell_y1] inout ground
}
