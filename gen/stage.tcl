# One stage of devices on the row (Magic Tcl): the building block every
# topology generator places.  A stage is nf gate fingers between nf+1
# contact columns, an nfet row below and/or a pfet row above:
#
#     finger k spans columns k and k+1, its gates in the middle; its pitch
#     = licon + 2*licon_gate + the longest gate it holds (max(ln, lp), or
#     the one kind's length where only one kind goes on)
#     even columns: sources (nets sn / sp), odd columns: drains (dn / dp)
#     the pfets may stop after nfp fingers, the nfets after nfn (a skewed
#     stage: fewer fingers of one kind at the same per-finger widths); the
#     fingers past them take their own kind's pitch, so a long weak pfet
#     does not stretch the nfet fingers beside it
#
# Gate nets gn (nfets) and gp (pfets): equal -> one poly finger crosses the
# row and one poly contact sits over column 0 at pad_y (a "shared" stage;
# strap 1: a poly bar at the contact's height over the whole stage, a poly
# contact over every source column as well, joined on met1 at pad_y, and
# the drains joined on met1 at bar_y over their li1 bar: a wide stage's
# input and output then cross the row on met1, not on poly and li1);
# different -> the poly is split in the row's middle and each half has its
# own contact over column 0, the nfet's at row_n and the pfet's at row_p (a
# "split" stage, with narrower devices so both contacts fit).  Column 0 is a
# source, so its li1 never crosses the middle: the contacts have room there.
#
# Device flavours fn (nfets) and fp (pfets): tech/template.tcl's flavour
# names, "" = the kind's default; a standard-Vt nfet's diffusion goes in the
# record (novt) so that the row's lvtn band keeps away from it.
#
# Sources on VGND/VPWR get li1 straps to the rails; drains with the same net
# on both sides get one li1 strap across the middle.  Every li1 shape is
# recorded with its net (paint::net), so the caller routes and picks pins by
# net name.  Returns a dict describing the stage (see the end of stage::draw).

namespace eval stage {}

proc stage::R {sec key} { return [tpl::get $sec $key] }

# Row limits for a stage kind: {ynt_max ypb_min}.  A split stage's contact
# rows yn, yp default to row_n, row_p; a stage may raise yp (narrower pfets)
# so that two split stages get their pfet contacts on different met1 rows.
proc stage::limits {split {yn ""} {yp ""}} {
    if {!$split} {
        return [list [R plan ynt_max] [R plan ypb_min]]
    }
    if {$yn eq ""} { set yn [R plan row_n] }
    if {$yp eq ""} { set yp [R plan row_p] }
    set hl [expr {[R rule licon] / 2.0}]
    return [list [expr {$yn - $hl - [R rule pc_diff]}] [expr {$yp + $hl + [R rule pc_pdiff]}]]
}

# Widest finger each side holds: {wn_max wp_max}
proc stage::wmax {split {yn ""} {yp ""}} {
    lassign [limits $split $yn $yp] ynt ypb
    return [list [expr {$ynt - [R plan ynb]}] [expr {[R plan ypt] - $ypb}]]
}

proc stage::pitch {spec} {
    set ln [dict get $spec ln]; set lp [dict get $spec lp]
    return [paint::pitch [expr {max($ln, $lp)}]]
}

# x of every column, 0..nf (see the header: each finger's own pitch)
proc stage::cols_x {spec} {
    set spec [dict merge {ln 0.15 lp 0.15 wn 0 wp 0} $spec]
    set nf [dict get $spec nf]
    set nfp [expr {[dict exists $spec nfp] ? [dict get $spec nfp] : $nf}]
    set nfn [expr {[dict exists $spec nfn] ? [dict get $spec nfn] : $nf}]
    set x0 [dict get $spec x0]
    set pitch [pitch $spec]
    set xs [list $x0]
    set x $x0
    for {set k 0} {$k < $nf} {incr k} {
        set n [expr {[dict get $spec wn] > 0 && $k < $nfn}]
        set p [expr {[dict get $spec wp] > 0 && $k < $nfp}]
        if {$n && $p} {
            set x [expr {$x + $pitch}]
        } else {
            set x [expr {$x + [paint::pitch [dict get $spec [expr {$n ? "ln" : "lp"}]]]}]
        }
        lappend xs [tpl::snap $x]
    }
    return $xs
}
# x of column k
proc stage::col_x {spec k} { return [lindex [cols_x $spec] $k] }

# x of the last column
proc stage::xlast {spec} { return [lindex [cols_x $spec] end] }

proc stage::draw {spec} {
    set spec [dict merge {ln 0.15 lp 0.15 wn 0 wp 0 sn VGND sp VPWR dn "" dp "" pc 1 yn "" yp "" strap 0 fn "" fp ""} $spec]
    if {![dict exists $spec nfp]} { dict set spec nfp [dict get $spec nf] }
    if {![dict exists $spec nfn]} { dict set spec nfn [dict get $spec nf] }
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
    set pw2 [expr {[R rule poly_w] / 2.0}]
    set pitch [pitch $spec]
    set hasn [expr {$wn > 0}]
    set hasp [expr {$wp > 0}]
    set ynt [tpl::snap [expr {$ynb + $wn}]]
    set ypb [tpl::snap [expr {$ypt - $wp}]]
    set cx  [cols_x $spec]
    set xl  [lindex $cx $nf]
    set xlp [lindex $cx $nfp]
    set xln [lindex $cx $nfn]

    # contact rows of the middle: shared stages use pad_y (gate) and bar_y
    # (drains); split stages row_n and row_p (or the stage's own yn, yp)
    if {$split} {
        if {$yn eq ""} { set yn [R plan row_n] }
        if {$yp eq ""} { set yp [R plan row_p] }
    } else {
        set yn [R plan pad_y]; set yp [R plan pad_y]
    }
    # li1 limits of the contact columns
    set n_src_top [expr {[R plan bar_y] - $liw2 - $lisp}]
    set p_src_bot [expr {$yp + $hl + $lisp}]
    set n_drn_bot [expr {$rl + $lisp}]
    set p_drn_top [expr {$h - $rl - $lisp}]

    if {$hasn} {
        paint::diff n $x0 $xln $ynb $ynt
        if {$fn ne "" && [tpl::flavour $fn implant] eq ""} {
            set de [expr {$lic / 2.0 + [R rule licon_enc]}]
            paint::rec_novt [expr {$x0 - $de}] $ynb [expr {$xln + $de}] $ynt
        }
    }
    if {$hasp} { paint::diff p $x0 $xlp $ypb $ypt }
    # antenna record: each contact column's share of its diffusion strip
    # (from the strip's end or the previous gate's edge to the next gate's
    # edge or the strip's end), on the column's net
    set de [expr {$lic / 2.0 + [R rule licon_enc]}]
    foreach kind {n p} on [list $hasn $hasp] nfk [list $nfn $nfp] l [list $ln $lp] \
            w [list [expr {$ynt - $ynb}] [expr {$ypt - $ypb}]] \
            ns [list $sn $sp] nd [list $dn $dp] {
        if {!$on} continue
        for {set k 0} {$k <= $nfk} {incr k} {
            set xa [expr {$k == 0 ? $x0 - $de : ([lindex $cx [expr {$k - 1}]] + [lindex $cx $k]) / 2.0 + $l / 2.0}]
            set xb [expr {$k == $nfk ? [lindex $cx $nfk] + $de : ([lindex $cx $k] + [lindex $cx [expr {$k + 1}]]) / 2.0 - $l / 2.0}]
            paint::rec_diff [expr {$k % 2 == 0 ? $ns : $nd}] $kind [expr {($xb - $xa) * $w}]
        }
    }

    # gate fingers
    set gates {}
    set hasp_all $hasp
    set hasn_all $hasn
    for {set k 0} {$k < $nf} {incr k} {
        set g [tpl::snap [expr {([lindex $cx $k] + [lindex $cx [expr {$k + 1}]]) / 2.0}]]
        lappend gates $g
        set hasp [expr {$hasp_all && $k < $nfp}]
        set hasn [expr {$hasn_all && $k < $nfn}]
        if {$hasn} { paint::rec_gate $gn n [expr {$ynt - $ynb}] $ln }
        if {$hasp} { paint::rec_gate $gp p [expr {$ypt - $ypb}] $lp }
        if {$split || !$hasn || !$hasp} {
            # each half reaches its own contact row
            # (to the middle of the contact row's poly strap, poly_w tall)
            if {$hasn} {
                paint::gate n $g $ln $ynb $ynt 1 0 $fn
                paint::rect poly [expr {$g - $ln / 2.0}] $ynt [expr {$g + $ln / 2.0}] [expr {$yn + $pw2}]
            }
            if {$hasp} {
                paint::gate p $g $lp $ypb $ypt 0 1 $fp
                paint::rect poly [expr {$g - $lp / 2.0}] [expr {$yp - $pw2}] [expr {$g + $lp / 2.0}] $ypb
            }
        } else {
            # end caps on the middle side too: a longer gate keeps poly.8
            # at its own width where the poly narrows to the other's
            paint::gate n $g $ln $ynb $ynt 1 1 $fn
            paint::gate p $g $lp $ypb $ypt 1 1 $fp
            set lm [expr {min($ln, $lp)}]
            paint::rect poly [expr {$g - $lm / 2.0}] $ynt [expr {$g + $lm / 2.0}] $ypb
        }
    }

    set hasp $hasp_all
    set hasn $hasn_all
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
            # a split stage's strap joins its own side's fingers; a shared
            # stage's joins every finger (some may have one kind only)
            set glast [lindex $gates [expr {$split ? ($side eq "p" ? $nfp : $nfn) - 1 : $nf - 1}]]
            lassign [paint::pcpad $x0 $y] px1 py1 px2 py2
            set padhw [expr {$hl + [R rule li_enc2]}]
            paint::net $net locali [expr {$x0 - $padhw}] [expr {$y - $hl}] [expr {$x0 + $padhw}] [expr {$y + $hl}]
            # pad joined to the first finger over the pad's height (no
            # notch), the other fingers by a poly_w strap
            # A wider end cap of the other half's gate (a longer pfet in a
            # shared stage) would leave a notch under poly_sp: fill it.
            set ext [R rule poly_ext]
            if {!$split && $hasp && $lp > $l && ($ypb - $ext) - $py2 < [R rule poly_sp]} {
                set py2 [expr {$ypb - $ext}]
            }
            if {!$split && $hasn && $hasp && $ln > $lp && $py1 - ($ynt + $ext) < [R rule poly_sp]} {
                set py1 [expr {$ynt + $ext}]
            }
            set sy1 [expr {$y - $pw2}]; set sy2 [expr {$y + $pw2}]
            if {!$split && $hasp && $lp > $l && ($ypb - $ext) - $sy2 < [R rule poly_sp]} { set sy2 [expr {$ypb - $ext}] }
            if {!$split && $hasn && $hasp && $ln > $lp && $sy1 - ($ynt + $ext) < [R rule poly_sp]} { set sy1 [expr {$ynt + $ext}] }
            paint::rect poly $px1 $py1 [expr {$g0 - $l / 2.0 + $pw2}] $py2
            if {$strap && !$split} {
                # strapped: the poly bar at the pad's height over the whole
                # stage and a poly contact over every source column, joined
                # on met1 (below)
                paint::rect poly $px1 $py1 [expr {max($glast + $l / 2.0, [lindex $cx [expr {2 * ($nf / 2)}]] + ($px2 - $x0))}] $py2
            } else {
                paint::rect poly $px1 $sy1 [expr {$glast + $l / 2.0}] $sy2
            }
            dict set pads $side [list $x0 $y $net]
        }
        if {$strap && !$split && $nf >= 2} {
            set xs [list $x0]
            for {set k 2} {$k <= $nf} {incr k 2} {
                set xc [lindex $cx $k]
                paint::pcpad $xc $y
                paint::net $net locali [expr {$xc - $padhw}] [expr {$y - $hl}] [expr {$xc + $padhw}] [expr {$y + $hl}]
                lappend xs $xc
            }
            paint::m1bar $net $y $xs
        }
    }

    # contact columns
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set c [lindex $cx $k]
        set hasp [expr {$hasp_all && $k <= $nfp}]
        set hasn [expr {$hasn_all && $k <= $nfn}]
        set src [expr {$k % 2 == 0}]
        set nnet [expr {$src ? $sn : $dn}]
        set pnet [expr {$src ? $sp : $dp}]
        set col [dict create x $c src $src]
        if {$hasn} {
            if {$src} {
                # a source off the rail keeps li_sp from the rail's li1 too
                set lo [expr {$nnet eq "VGND" ? "" : $n_drn_bot}]
                lassign [paint::dcol n $c $ynb $ynt $lo $n_src_top] nlo nhi
            } else {
                lassign [paint::dcol n $c $ynb $ynt $n_drn_bot ""] nlo nhi
            }
            dict set col n [list $nnet $nlo $nhi]
        }
        if {$hasp} {
            if {$src} {
                set hi [expr {$pnet eq "VPWR" ? "" : $p_drn_top}]
                lassign [paint::dcol p $c $ypb $ypt $p_src_bot $hi] plo phi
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
        } elseif {!$src && $hasn && !$hasp && $hasp_all} {
            # an nfet-only drain of a stage whose pfets stop short: up to the
            # bar row, where the stage's drains join
            paint::net $nnet locali [expr {$c - $hl}] $nlo [expr {$c + $hl}] [expr {[R plan bar_y] + $liw2}]
        } elseif {!$src && $hasp && !$hasn && $hasn_all} {
            # a pfet-only drain of a stage whose nfets stop short: down to the
            # bar row
            paint::net $pnet locali [expr {$c - $hl}] [expr {[R plan bar_y] - $liw2}] [expr {$c + $hl}] $phi
        }
        lappend cols $col
    }
    set hasp $hasp_all
    set hasn $hasn_all
    # strapped: the drains joined on met1 over the output bar too
    set ds [drains [dict create cols $cols]]
    if {$strap && !$split && [llength $ds] >= 2} {
        paint::m1bar $dn [R plan bar_y] $ds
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

# ---- the parameter table ---------------------------------------------------------
# Every topology declares its parameters in ONE table, <topology>::_params
# <cell>: a list of {name kind attrs}, stage by stage.  The generator's
# _check (stage::check_params), the sizing
# loop (loop/loop.tcl) and the CDL filler (checks/lvslib.tcl) read it; no
# reader guesses a parameter's meaning from its name.  Kinds:
#   w   a width in um, the total over its fingers.  dev n|p (tpl dev); nf:
#       the finger-count parameters, the first one the point sets counts
#       (none: one finger); row {split ?yn yp?}: the row the device sits in
#       (stage::wmax: the widest finger it holds); pair: on an nfet width,
#       the pfet width of the same stage (the loop's n/p ratio move)
#   nf  a finger count >= 1.  dev; le: a finger count it may not exceed (its
#       device's fingers are a subset of that stage's)
#   l   a gate length, one of tpl plan l_alt.  dev
#   sw  a switch, 0 or 1 (a drawing choice, e.g. a stage's met1 straps)
#   fl  a device flavour, one of tpl::flavours of its dev (tech/template.tcl:
#       nfet_01v8_lvt, nfet_01v8; pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt).
#       w, l: the width and length parameters of the device it flavours (no
#       l: the default length), so that the check can hold the flavour's
#       shortest gate and the sizes it must avoid
# Every row has a default (the topology's _defaults); a row with opt 1 may
# be absent from a point: a switch then takes its default, an nf row leaves
# its devices on the other finger count.

# the table of a cell's topology
proc stage::params_of {cell} {
    return [[cells::get $cell topology]::_params $cell]
}
# the attributes of parameter k in table t (kind included), "" when none
proc stage::param {t k} {
    foreach row $t {
        lassign $row name kind attrs
        if {$name eq $k} { return [dict merge $attrs [dict create kind $kind]] }
    }
    return ""
}
# the kind of parameter k ("" when the table has no such parameter)
proc stage::kind {t k} {
    set a [param $t $k]
    return [expr {$a eq "" ? "" : [dict get $a kind]}]
}
# the finger-count parameter of width k at point p ("" for one finger)
proc stage::fingers_of {t p k} {
    set a [param $t $k]
    if {![dict exists $a nf]} { return "" }
    foreach n [dict get $a nf] { if {[dict exists $p $n]} { return $n } }
    return ""
}
# the flavour at point p of width k: the value of the table's flavour row
# that names k (attribute w), else "" (the kind's default device)
proc stage::flavour_of {t p k} {
    foreach row $t {
        lassign $row name kind a
        if {$kind eq "fl" && [dict exists $a w] && [dict get $a w] eq $k} { return [value $t $p $name] }
    }
    return ""
}
# the narrowest finger (um) of width k at point p: its flavour's
proc stage::wmin_of {t p k} {
    set fl [flavour_of $t $p $k]
    set kind [dict get [param $t $k] dev]
    if {$fl ni [tpl::flavours $kind]} { set fl [lindex [tpl::flavours $kind] 0] }
    return [tpl::flavour $fl wmin]
}
# the defaults of a table (every row, optional ones included)
proc stage::defaults {t} {
    set d [dict create]
    foreach row $t { dict set d [lindex $row 0] [dict get [lindex $row 2] default] }
    return $d
}
# a point's value of parameter k: its own, else (an optional row) the default
proc stage::value {t p k} {
    if {[dict exists $p $k]} { return [dict get $p $k] }
    return [dict get [param $t $k] default]
}

# Check a point against its table: no parameter the table lacks, every
# required one present and a number, each within its kind's rules.  Raises
# an error naming who (file and cell), the parameter, its value and the limit.
proc stage::check_params {who p t} {
    set names [lmap row $t {lindex $row 0}]
    dict for {k v} $p {
        if {$k ni $names} { error "$who: unknown parameter '$k' (the topology's parameters: [join $names {, }])" }
    }
    # presence first, then the finger counts (the widths are per finger)
    foreach row $t {
        lassign $row k kind a
        if {![dict exists $p $k]} {
            if {[dict exists $a opt] && [dict get $a opt]} continue
            error "$who: missing parameter '$k'"
        }
        if {$kind ne "fl"} { need $who $p [list $k] }
    }
    foreach row [concat [lsearch -all -inline -index 1 $t nf] [lsearch -all -inline -index 1 -not $t nf]] {
        lassign $row k kind a
        if {![dict exists $p $k]} continue
        switch -- $kind {
            nf {
                check_nf $who $p $k
                if {[dict exists $a le] && [dict get $p $k] > [dict get $p [dict get $a le]]} {
                    set dev [expr {[dict get $a dev] eq "n" ? "nfet" : "pfet"}]
                    error "$who: parameter '$k' = [dict get $p $k] is more than [dict get $a le] = [dict get $p [dict get $a le]] (the $dev fingers are a subset)"
                }
            }
            w {
                set row [expr {[dict exists $a row] ? [dict get $a row] : 0}]
                set wx [lindex [wmax {*}$row] [expr {[dict get $a dev] eq "n" ? 0 : 1}]]
                check_w $who $p $k [dict get $a dev] [fingers_of $t $p $k] $wx [flavour_of $t $p $k]
            }
            l { check_l $who $p $k }
            sw {
                if {[dict get $p $k] ni {0 1}} {
                    error "$who: parameter '$k' = [dict get $p $k] is not a switch (0 or 1)"
                }
            }
            fl { check_fl $who $p $t $k $a }
            default { error "$who: parameter '$k' has no kind the checks know ('$kind')" }
        }
    }
    return ""
}

# ---- parameter checks shared by the generators ---------------------------------
# who: "<file>: cell <cell>"; p: the parameter dict
proc stage::need {who p keys} {
    foreach k $keys {
        if {![dict exists $p $k]} { error "$who: missing parameter '$k'" }
        if {![string is double -strict [dict get $p $k]]} {
            error "$who: parameter '$k' = '[dict get $p $k]' is not a number"
        }
    }
}
proc stage::check_nf {who p k} {
    set nf [dict get $p $k]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "$who: parameter '$k' = $nf must be a whole number >= 1"
    }
    return $nf
}
# total width w (parameter k) of a device kind n|p over the fingers given by
# parameter nfk ("" = one finger), with the row's limit per finger wx
# (from stage::wmax).  Returns the width per finger.
proc stage::check_w {who p k kind nfk wx {fl ""}} {
    set w [dict get $p $k]
    set nf [expr {$nfk eq "" ? 1 : [dict get $p $nfk]}]
    set over [expr {$nfk eq "" ? "in one finger" : "over $nfk = $nf fingers"}]
    # an unknown flavour is check_fl's to name; the width is held to the
    # kind's default meanwhile
    set model [expr {$fl in [tpl::flavours $kind] ? $fl : [lindex [tpl::flavours $kind] 0]}]
    set wmin [tpl::flavour $model wmin]
    if {![tpl::on_grid $w]} {
        error "$who: parameter '$k' = $w is off the [tpl::grid] um manufacturing grid"
    }
    set wf [expr {$w / double($nf)}]
    if {![tpl::on_grid $wf]} {
        error "$who: parameter '$k' = $w $over gives $wf um per finger, off the [tpl::grid] um grid"
    }
    if {$wf < $wmin - 1e-9} {
        error "$who: parameter '$k' = $w $over gives $wf um per finger, below the sky130_fd_pr__$model minimum $wmin um ([tpl::flavour $model why])"
    }
    if {$wf > $wx + 1e-9} {
        error "$who: parameter '$k' = $w $over gives $wf um per finger, more than the row holds ([format %.3f $wx] um): raise the finger count"
    }
    return $wf
}
# flavour parameter k (attributes a) of table t at point p: a flavour of its
# device kind, at a gate length its model has, not at a size it must avoid
proc stage::check_fl {who p t k a} {
    set v [dict get $p $k]
    set kind [dict get $a dev]
    set dev [expr {$kind eq "n" ? "nfet" : "pfet"}]
    if {$v ni [tpl::flavours $kind]} {
        error "$who: parameter '$k' = '$v' is no $dev flavour (tech/template.tcl: [join [tpl::flavours $kind] {, }])"
    }
    set l [expr {[dict exists $a l] ? [value $t $p [dict get $a l]] : [dict get [tpl::get dev $kind] l]}]
    set lmin [tpl::flavour $v lmin]
    if {$l < $lmin - 1e-9} {
        set by [expr {[dict exists $a l] ? "parameter '[dict get $a l]' = $l" : "the fixed gate length $l um"}]
        error "$who: parameter '$k' = $v needs a gate length of at least $lmin um (the model's shortest bin), $by"
    }
    if {[dict exists $a w]} {
        set w [dict get $a w]
        set nfk [fingers_of $t $p $w]
        set wf [expr {[value $t $p $w] / double($nfk eq "" ? 1 : [value $t $p $nfk])}]
        foreach av [tpl::flavour $v avoid] {
            lassign $av aw al why
            if {abs($wf - $aw) < 1e-9 && abs($l - $al) < 1e-9} {
                error "$who: parameter '$k' = $v at $wf um per finger and L $l um: a size to avoid ($why)"
            }
        }
    }
}
proc stage::check_l {who p k} {
    set l [dict get $p $k]
    set ok 0
    foreach a [tpl::get plan l_alt] { if {abs($a - $l) < 1e-9} { set ok 1 } }
    if {!$ok} {
        error "$who: parameter '$k' = $l is not one of the gate lengths [tpl::get plan l_alt] um"
    }
    return $l
}

# ---- the li1 of a shared stage's input and output -------------------------------
# The input pad: li1 over the poly contact at pad_y, down to the bar row
# (two met1 tracks, so a pin here is reachable).  Returns its rect.
proc stage::in_pad {net x0} {
    set hl [expr {[R rule licon] / 2.0}]
    set padhw [expr {$hl + [R rule li_enc2]}]
    set r [list [expr {$x0 - $padhw}] [expr {[R plan bar_y] - [R rule li_w] / 2.0}] \
               [expr {$x0 + $padhw}] [expr {[R plan pad_y] + $hl}]]
    paint::net $net locali {*}$r
    return $r
}
# The output bar on bar_y over every drain of a stage, on to x_to (the next
# stage's pad) when given, else on to the first li1 track it can reach (a
# pin).  Returns its rect.
proc stage::out_bar {net info {x_to ""}} {
    set liw2 [expr {[R rule li_w] / 2.0}]
    set mc2 [expr {[R rule mcon] / 2.0}]
    set d [drains $info]
    set bx1 [expr {[lindex $d 0] - $liw2}]
    set bx2 [expr {[lindex $d end] + $liw2}]
    if {$x_to ne ""} {
        set bx2 [expr {max($bx2, $x_to + $liw2)}]
    } else {
        set t [paint::track_x_at_or_after [expr {$bx1 + $mc2}]]
        set bx2 [expr {max($bx2, $t + $mc2)}]
    }
    set y [R plan bar_y]
    set r [list $bx1 [expr {$y - $liw2}] $bx2 [expr {$y + $liw2}]]
    paint::net $net locali {*}$r
    return $r
}
# Right edge a stage ending at column xl needs, in whole sites; and when the
# stage drives a pin, room for its bar to reach a track.
proc stage::cell_width {xl {last_drain ""}} {
    set s [R platform site_w]
    set right [expr {$xl + [R rule licon] / 2.0 + [R rule licon_enc] + [R plan edge_diff]}]
    set W [expr {ceil($right / $s - 1e-9) * $s}]
    if {$last_drain ne ""} {
        set mc2 [expr {[R rule mcon] / 2.0}]
        set t [paint::track_x_at_or_after [expr {$last_drain - [R rule li_w] / 2.0 + $mc2}]]
        while {$t + $mc2 > $W - [R plan edge_li] + 1e-9} { set W [expr {$W + $s}] }
    }
    return [tpl::snap $W]
}
