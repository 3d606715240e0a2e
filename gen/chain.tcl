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
    set out_pin [cells::get $cell out]
    set l     [dict get [tpl::get dev n] l]
    set lic   [tpl::get rule licon]
    set hl    [expr {$lic / 2.0}]
    set liw2  [expr {[tpl::get rule li_w] / 2.0}]
    set ynb   [tpl::get plan ynb]
    set ypt   [tpl::get plan ypt]
    set bary  [tpl::get plan bar_y]
    set pady  [tpl::get plan pad_y]
    set h     [tpl::get platform row_h]
    set padhw [expr {$hl + [tpl::get rule li_enc2]}]

    lassign [_place $stages $p] W info
    set lisp [tpl::get rule li_sp]
    set rl   [tpl::get platform rail_li_hw]
    set n_src_top [expr {$bary - $liw2 - $lisp}]
    set p_src_bot [expr {$pady + $hl + $lisp}]
    set n_drn_bot [expr {$rl + $lisp}]
    set p_drn_top [expr {$h - $rl - $lisp}]
    paint::rails $W
    paint::wells $W
    paint::hints $W

    set prev_bar_x1 ""
    for {set i 1} {$i <= $stages} {incr i} {
        lassign [lindex $info [expr {$i - 1}]] x0 nf pitch
        set wnf [expr {[dict get $p wn$i] / double($nf)}]
        set wpf [expr {[dict get $p wp$i] / double($nf)}]
        set ynt [tpl::snap [expr {$ynb + $wnf}]]
        set ypb [tpl::snap [expr {$ypt - $wpf}]]
        set xl  [expr {$x0 + $nf * $pitch}]

        paint::diff n $x0 $xl $ynb $ynt
        paint::diff p $x0 $xl $ypb $ypt
        for {set k 0} {$k < $nf} {incr k} {
            set g [expr {$x0 + $k * $pitch + $pitch / 2.0}]
            paint::gate n $g $l $ynb $ynt 1 0
            paint::gate p $g $l $ypb $ypt 0 1
            # poly between the two gates (crosses the middle of the row)
            paint::rect poly [expr {$g - $l / 2.0}] $ynt [expr {$g + $l / 2.0}] $ypb
        }
        # gate strap and poly contact over column 0
        lassign [paint::pcpad $x0 $pady] px1 py1 px2 py2
        set g0 [expr {$x0 + $pitch / 2.0}]
        set glast [expr {$x0 + ($nf - 1) * $pitch + $pitch / 2.0}]
        # pad joined to the first gate over its full height (no notch), then a
        # poly_w strap to the other gates
        paint::rect poly $px1 $py1 [expr {$g0 + $l / 2.0}] $py2
        paint::rect poly $px1 [expr {$pady - $l / 2.0}] [expr {$glast + $l / 2.0}] [expr {$pady + $l / 2.0}]

        # contact columns
        for {set k 0} {$k <= $nf} {incr k} {
            set c [expr {$x0 + $k * $pitch}]
            if {$k % 2 == 0} {
                # sources: li1 must stay li_sp clear of the bar / the pad
                lassign [paint::dcol n $c $ynb $ynt "" $n_src_top] nlo nhi
                lassign [paint::dcol p $c $ypb $ypt $p_src_bot ""] plo phi
            } else {
                # drains: li1 must stay li_sp clear of the rails
                lassign [paint::dcol n $c $ynb $ynt $n_drn_bot ""] nlo nhi
                lassign [paint::dcol p $c $ypb $ypt "" $p_drn_top] plo phi
            }
            if {$k % 2 == 0} {
                # source: straps to the rails
                paint::wire locali [expr {$c - $hl}] 0 [expr {$c + $hl}] $nhi
                paint::wire locali [expr {$c - $hl}] $plo [expr {$c + $hl}] $h
            } else {
                set net [expr {$i == $stages ? $out_pin : ""}]
                if {$net ne ""} {
                    paint::pinrect $net output locali [expr {$c - $hl}] $nlo [expr {$c + $hl}] $phi
                } else {
                    paint::wire locali [expr {$c - $hl}] $nlo [expr {$c + $hl}] $phi
                }
            }
        }

        # the stage input: li1 pad over the poly contact, down to the bar row
        set in_rect [list [expr {$x0 - $padhw}] [expr {$bary - $liw2}] [expr {$x0 + $padhw}] [expr {$pady + $hl}]]
        if {$i == 1} {
            paint::pinrect A input locali {*}$in_rect
            paint::port A 1 locali {*}$in_rect input signal
        } else {
            paint::wire locali {*}$in_rect
        }

        # the stage output bar
        set bx1 [expr {$x0 + $pitch - $liw2}]
        if {$i < $stages} {
            set nx0 [lindex $info $i 0]
            set bx2 [expr {$nx0 + $liw2}]
            paint::wire locali $bx1 [expr {$bary - $liw2}] $bx2 [expr {$bary + $liw2}]
        } else {
            set t [paint::track_x_at_or_after [expr {$bx1 + [tpl::get rule mcon] / 2.0}]]
            set bx2 [expr {max($t + [tpl::get rule mcon] / 2.0, $xl - $pitch + $liw2)}]
            if {$nf > 1} { set bx2 [expr {max($bx2, $x0 + ($nf % 2 ? $nf : $nf - 1) * $pitch + $liw2)}] }
            set r [list $bx1 [expr {$bary - $liw2}] $bx2 [expr {$bary + $liw2}]]
            paint::pinrect $out_pin output locali {*}$r
            paint::port $out_pin 2 locali {*}$r output signal
        }
    }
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
