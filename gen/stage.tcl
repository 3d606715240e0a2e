# One stage of devices on the row (Magic Tcl): the building block every
# topology generator places.  A stage is nf gate fingers between nf+1
# contact columns, an nfet row below and/or a pfet row above:
#
#     column k = x0 + k*pitch, pitch = licon + 2*licon_gate + max(ln, lp)
#     even columns: sources (nets sn / sp), odd columns: drains (dn / dp)
#
# Gate nets gn (nfets) and gp (pfets): equal -> one poly finger crosses the
# row and one poly contact sits over column 0 at pad_y (a "shared" stage);
# different -> the poly is split in the row's middle and each half has its
# own contact over column 0, the nfet's at row_n and the pfet's at row_p (a
# "split" stage, with narrower devices so both contacts fit).  Column 0 is a
# source, so its li1 never crosses the middle: the contacts have room there.
#
# Sources on VGND/VPWR get li1 straps to the rails; drains with the same net
# on both sides get one li1 strap across the middle.  Every li1 shape is
# recorded with its net (paint::net), so the caller routes and picks pins by
# net name.  Returns a dict describing the stage (see the end of stage::draw).

namespace eval stage {}

proc stage::R {sec key} { return [tpl::get $sec $key] }

# Row limits for a stage kind: {ynt_max ypb_min}
proc stage::limits {split} {
    if {!$split} {
        return [list [R plan ynt_max] [R plan ypb_min]]
    }
    set hl [expr {[R rule licon] / 2.0}]
    return [list [expr {[R plan row_n] - $hl - [R rule pc_diff]}] \
                 [expr {[R plan row_p] + $hl + [R rule pc_diff]}]]
}

# Widest finger each side holds: {wn_max wp_max}
proc stage::wmax {split} {
    lassign [limits $split] ynt ypb
    return [list [expr {$ynt - [R plan ynb]}] [expr {[R plan ypt] - $ypb}]]
}

proc stage::pitch {spec} {
    set ln [dict get $spec ln]; set lp [dict get $spec lp]
    return [paint::pitch [expr {max($ln, $lp)}]]
}

# x of the last column
proc stage::xlast {spec} {
    return [expr {[dict get $spec x0] + [dict get $spec nf] * [pitch $spec]}]
}

proc stage::draw {spec} {
    set spec [dict merge {ln 0.15 lp 0.15 wn 0 wp 0 sn VGND sp VPWR dn "" dp "" pc 1} $spec]
    dict with spec {}
    set lic  [R rule licon]
    set hl   [expr {$lic / 2.0}]
    set liw2 [expr {[R rule li_w] / 2.0}]
    set lisp [R rule li_sp]
    set rl   [R platform rail_li_hw]
    set h    [R platform row_h]
    set ynb  [R plan ynb]
    set ypt  [R plan ypt]
    set split [expr {$gn ne $gp && $wn > 0 && $wp > 0}]
    set pitch [pitch $spec]
    set hasn [expr {$wn > 0}]
    set hasp [expr {$wp > 0}]
    set ynt [tpl::snap [expr {$ynb + $wn}]]
    set ypb [tpl::snap [expr {$ypt - $wp}]]
    set xl  [expr {$x0 + $nf * $pitch}]

    # contact rows of the middle: shared stages use pad_y (gate) and bar_y
    # (drains); split stages row_n and row_p
    if {$split} {
        set yn [R plan row_n]; set yp [R plan row_p]
    } else {
        set yn [R plan pad_y]; set yp [R plan pad_y]
    }
    # li1 limits of the contact columns
    set n_src_top [expr {[R plan bar_y] - $liw2 - $lisp}]
    set p_src_bot [expr {($split ? $yp : [R plan pad_y]) + $hl + $lisp}]
    set n_drn_bot [expr {$rl + $lisp}]
    set p_drn_top [expr {$h - $rl - $lisp}]

    if {$hasn} { paint::diff n $x0 $xl $ynb $ynt }
    if {$hasp} { paint::diff p $x0 $xl $ypb $ypt }

    # gate fingers
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$x0 + $k * $pitch + $pitch / 2.0}]
        lappend gates $g
        if {$split || !$hasn || !$hasp} {
            # each half reaches its own contact row
            if {$hasn} {
                paint::gate n $g $ln $ynb $ynt 1 0
                paint::rect poly [expr {$g - $ln / 2.0}] $ynt [expr {$g + $ln / 2.0}] [expr {$yn + $ln / 2.0}]
            }
            if {$hasp} {
                paint::gate p $g $lp $ypb $ypt 0 1
                paint::rect poly [expr {$g - $lp / 2.0}] [expr {$yp - $lp / 2.0}] [expr {$g + $lp / 2.0}] $ypb
            }
        } else {
            paint::gate n $g $ln $ynb $ynt 1 0
            paint::gate p $g $lp $ypb $ypt 0 1
            paint::rect poly [expr {$g - $ln / 2.0}] $ynt [expr {$g + $ln / 2.0}] $ypb
        }
    }

    # poly contacts over column 0, joined to the first finger over the pad's
    # height and to the others by a poly strap
    set pads {}
    if {$pc} {
        set g0 [lindex $gates 0]
        set glast [lindex $gates end]
        set rows {}
        if {$split} {
            lappend rows n $yn $ln $gn p $yp $lp $gp
        } elseif {$hasn} {
            lappend rows n $yn $ln $gn
        } else {
            lappend rows p $yp $lp $gp
        }
        foreach {side y l net} $rows {
            lassign [paint::pcpad $x0 $y] px1 py1 px2 py2
            set padhw [expr {$hl + [R rule li_enc2]}]
            paint::net $net locali [expr {$x0 - $padhw}] [expr {$y - $hl}] [expr {$x0 + $padhw}] [expr {$y + $hl}]
            paint::rect poly $px1 $py1 [expr {$g0 + $l / 2.0}] $py2
            paint::rect poly $px1 [expr {$y - $l / 2.0}] [expr {$glast + $l / 2.0}] [expr {$y + $l / 2.0}]
            dict set pads $side [list $x0 $y $net]
        }
    }

    # contact columns
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set c [expr {$x0 + $k * $pitch}]
        set src [expr {$k % 2 == 0}]
        set nnet [expr {$src ? $sn : $dn}]
        set pnet [expr {$src ? $sp : $dp}]
        set col [dict create x $c src $src]
        if {$hasn} {
            if {$src} {
                lassign [paint::dcol n $c $ynb $ynt "" $n_src_top] nlo nhi
            } else {
                lassign [paint::dcol n $c $ynb $ynt $n_drn_bot ""] nlo nhi
            }
            dict set col n [list $nnet $nlo $nhi]
        }
        if {$hasp} {
            if {$src} {
                lassign [paint::dcol p $c $ypb $ypt $p_src_bot ""] plo phi
            } else {
                lassign [paint::dcol p $c $ypb $ypt "" $p_drn_top] plo phi
            }
            dict set col p [list $pnet $plo $phi]
        }
        # straps: sources to the rails, a shared drain across the middle
        if {$hasn && $nnet eq "VGND"} {
            paint::net VGND locali [expr {$c - $hl}] 0 [expr {$c + $hl}] $nhi
        } elseif {$hasn} {
            paint::net $nnet locali [expr {$c - $hl}] $nlo [expr {$c + $hl}] $nhi
        }
        if {$hasp && $pnet eq "VPWR"} {
            paint::net VPWR locali [expr {$c - $hl}] $plo [expr {$c + $hl}] $h
        } elseif {$hasp && !($hasn && !$src && $nnet eq $pnet)} {
            paint::net $pnet locali [expr {$c - $hl}] $plo [expr {$c + $hl}] $phi
        }
        if {$hasn && $hasp && !$src && $nnet eq $pnet} {
            paint::net $nnet locali [expr {$c - $hl}] $nlo [expr {$c + $hl}] $phi
        }
        lappend cols $col
    }
    return [dict create x0 $x0 xl $xl nf $nf pitch $pitch cols $cols gates $gates \
                ynt $ynt ypb $ypb split $split pads $pads]
}

# x of drain columns (odd) of a drawn stage
proc stage::drains {info} {
    set out {}
    foreach c [dict get $info cols] {
        if {![dict get $c src]} { lappend out [dict get $c x] }
    }
    return $out
}
