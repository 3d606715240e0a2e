# Topology "lsnres": the nfet-resistor-limited DCVS up-converter, 12
# transistors (seed paper "Design Of Level Shifter Using Dual Cascode
# Voltage Switch For Low Power Application", (C)
# "Level shifter with resistor" and its Fig 5, whose figures are missing; the
# reading is ours): the DCVS of gen/lsdcvs.tcl with a resistor in series
# between each latch pfet's drain and its pull-down nfet's drain, realised by
# an nfet, and the cross-coupled pfet gates taken from the LOW side of the
# resistors (the nfet drains).  A pull-down nfet then pulls the other pfet's
# gate low at once instead of first winning its fight with its own pfet.
#
#   I   inverter at VDDL:  A -> inb          (MPI source VDDL, MNI)
#   L   half latch:        MN3 gate inb (VGND to nq), MP3 gate q (VPWR to nqh)
#   X3  the resistor of L: MR3 nfet, gate VPWR, nqh to nq; MB3 pfet, gate
#                          VGND, nqh to nq, in parallel (the bleeder, below)
#   R   half latch:        MN4 gate A (VGND to q), MP4 gate nq (VPWR to qh)
#   X4  the resistor of R: MR4, MB4 between qh and q
#   O   inverter at VDDH:  qh -> X
#
# The reading taken, and why (measured, schematic, sky130 models, 10 fF):
# the resistor nfets are gated by VDDH, as the paper's "automatic behaviour
# of the resistance" asks: while q sits near VDDH - Vth the nfet MR4 is
# almost off, so MN4 discharges q (the gate of MP3) without the current of
# MP4; as q falls MR4 opens and qh follows.  Gated so alone, a latch gate
# (the low side of an nfet) never rises above VDDH - Vth, and the pfet it
# drives leaks: 65 nW static at tt, VDDL 1.26 V (the survey's 64 nW), 462 nW
# at fs -40 C, VDDL 0.8 V.  hvt latch pfets cut that only to 6 and 44 nW.
# Gating the nfets from elsewhere cannot help: no node of the cell is above
# VDDH.  So each resistor nfet has a weak pfet in parallel, MB3/MB4 (gate
# VGND, always on, the template's longest gate length), which finishes the
# low side's rise to VDDH after the edge: 0.33 nW static at tt, 1.26 V, and
# conversion at VDDL 0.8 V at every sweep corner, for about 10 % more delay
# at tt 1.26 V than the nfet alone.  On the extraction (R and C) of the
# lsnres_1 seed at tt: 0.32 nW from VPWR and 0.13 nW from VDDL (the lvt
# input pfet) at VDDL 1.26 V, 0.32 nW at 0.8 V (lsdcvs_1: 0.34 nW).  A bleeder gated by the latch pfet's own
# gate (on only while that pfet is on) was slower still (+18 % on the rise,
# +24 % on the fall).  The output inverter reads qh, the high side of MR4,
# which swings rail to rail with or without the bleeder.
#
# Parameters (um; totals over fingers):
#   wni wpi nfi lpi fpi    I, as gen/lsdcvs.tcl
#   wn3 nf3 wp3 nfp3 lp3 fp3 fn3    L, as gen/lsdcvs.tcl
#   wn4 nf4 wp4 nfp4 lp4 fp4 fn4    R, as gen/lsdcvs.tcl
#   wr3 nfr3 lr3 fr3       MR3 in nfr3 fingers, gate length lr3, flavour fr3
#                          (optional, nfet_01v8_lvt)
#   wb3                    MB3, one finger, gate length the longest of the
#                          template's l_alt (weak by construction)
#   wr4 nfr4 lr4 fr4 wb4   MR4, MB4 likewise
#   wno wpo nfo            O
# Floorplan, left to right: I | L | X3 | R | X4 | O, each a stage of
# gen/stage.tcl.  L and R are split stages as in lsdcvs, their nfet drains
# (nq, q) and pfet drains (nqh, qh) now apart.  X3 and X4 are split stages
# drawn without gate contacts (pc 0): MR on the nfet row, MB over its first
# finger; the bleeder's long gate leaves room between the two contact
# columns for two li1 ties side by side, VPWR down from the top rail to a
# poly contact of the nfet gate on row_n and VGND up from the bottom rail to
# a poly contact of the pfet gate on row_p.  Column 0 (the low side, nq or
# q) is joined across the middle by li1, the drain column (nqh or qh) by the
# stage's own strap.
#   inb  li1 bar from I's drain to L's nfet contact
#   nq   li1 bar on bar_y from L's nfet drains to X3's column 0; met1 on
#        row_p2 from there to R's pfet contact
#   nqh  met1 on track yh from L's pfet drains to X3's drains
#   A    met1 on row_n from the input pad to R's nfet contact
#   q    li1 bar on bar_y from R's nfet drains to X4's column 0; met1 on
#        row_p from L's pfet contact to there
#   qh   met1 on track yh from R's pfet drains to X4's drains; li1 bar on
#        bar_y from X4's drains to O's input
#   VDDL met2 strap, via and mcon onto I's pfet sources

namespace eval lsnres {}

# the bleeder's gate length: the longest the template offers (the weakest
# pfet), which also makes room for the two li1 ties between its columns
proc lsnres::lb {} { return [lindex [lsort -real [tpl::get plan l_alt]] end] }

# met1 track of the pfet-drain joins (nqh, qh): the highest track whose
# mcon pad keeps m1_sp from the VPWR rail
proc lsnres::yh {} {
    set p [tpl::get platform m1_pitch]; set o [tpl::get platform m1_offset]
    set top [expr {[tpl::get platform row_h] - [tpl::get platform rail_m1_hw] - [tpl::get rule m1_sp] \
                   - [tpl::get rule mcon] / 2.0 - [tpl::get rule m1_enc]}]
    return [tpl::snap [expr {$o + floor(($top - $o) / $p + 1e-9) * $p}]]
}
# met1 track of the resistor nfets' low-side joins (more than one finger):
# the first track above the VGND rail's clearance
proc lsnres::ys {} {
    set p [tpl::get platform m1_pitch]; set o [tpl::get platform m1_offset]
    set bot [expr {[tpl::get platform rail_m1_hw] + [tpl::get rule m1_sp] \
                   + [tpl::get rule mcon] / 2.0 + [tpl::get rule m1_enc]}]
    return [tpl::snap [expr {$o + ceil(($bot - $o) / $p - 1e-9) * $p}]]
}

# The parameter table (gen/stage.tcl, "the parameter table").  I and O sit
# in the row's shared stage; L, R, X3 and X4 are split stages, R's pfet
# contact a met1 row higher (row_p2), so each has its own widest finger.
proc lsnres::_params {cell} {
    set rowX [ls::half_row 3]
    set t [ls::in_params]
    foreach s {3 4} { lappend t {*}[ls::half_params $s] }
    foreach s {3 4} {
        lappend t [list nfr$s nf [dict create dev n default 1]] \
                  [list wr$s w [dict create dev n nf [list nfr$s] row $rowX default 0.42]] \
                  [list lr$s l [dict create dev n default 0.15]] \
                  [list fr$s fl [dict create dev n w wr$s l lr$s opt 1 default nfet_01v8_lvt]] \
                  [list wb$s w [dict create dev p row $rowX default 0.42]]
    }
    lappend t {*}[ls::out_params]
    return $t
}
proc lsnres::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lsnres::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

# x of the two li1 ties inside a resistor stage's first finger: VPWR (to the
# nfet gate) and VGND (to the pfet gate), each li_sp from its neighbour
proc lsnres::_ties_x {x0} {
    set a [expr {$x0 + [tpl::get rule licon] / 2.0 + [tpl::get rule li_sp] + [tpl::get rule li_w] / 2.0}]
    set b [expr {$a + [tpl::get rule li_w] + [tpl::get rule li_sp]}]
    return [list [tpl::snap $a] [tpl::snap $b]]
}

# stage specs, placed left to right; returns {W {I L X3 R X4 O}}
proc lsnres::_place {p} {
    set t [_params ""]
    set named [list I [ls::in_spec $t $p]]
    foreach s {3 4} side {L R} dn {nq q} dp {nqh qh} {
        lappend named $side [ls::half_spec $t $p $s VPWR $dn $dp]
        # the resistor: MR (nfr fingers) and the bleeder MB over the first
        lappend named X$s [dict create nf [dict get $p nfr$s] nfp 1 ln [dict get $p lr$s] lp [lb] \
               wn [expr {[dict get $p wr$s] / double([dict get $p nfr$s])}] wp [dict get $p wb$s] \
               gn VPWR gp VGND sn $dn sp $dn dn $dp dp $dp fn [stage::value $t $p fr$s] pc 0]
    }
    lappend named O [ls::out_spec $p qh]
    lassign [ls::place_named $named] W specs
    # the two ties must fit between a resistor stage's first two columns
    foreach s {X3 X4} {
        set sp [dict get $specs $s]
        lassign [_ties_x [dict get $sp x0]] - b
        set room [expr {[stage::col_x $sp 1] - [tpl::get rule licon] / 2.0 - [tpl::get rule li_sp] - [tpl::get rule li_w] / 2.0}]
        if {$b > $room + 1e-9} {
            error "lsnres: stage $s: no room for the VPWR and VGND ties between its first columns (gate length [lb] um)"
        }
    }
    return [list $W $specs]
}

proc lsnres::width {cell p} { return [lindex [_place $p] 0] }

# the drain columns of a drawn stage that hold a device of kind k (n|p)
proc lsnres::_drains_of {info k} {
    set out {}
    foreach c [dict get $info cols] {
        if {![dict get $c src] && [dict exists $c $k]} { lappend out $c }
    }
    return $out
}

# a latch stage whose nfet and pfet drains are different nets: each nfet
# drain's li1 up to the bar row (the stage draws that only where no pfet
# sits above)
proc lsnres::_ndrains_up {info} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set top [expr {[tpl::get plan bar_y] + [tpl::get rule li_w] / 2.0}]
    foreach c [_drains_of $info n] {
        lassign [dict get $c n] net lo hi
        if {$hi < $top - 1e-9} {
            paint::net $net locali [expr {[dict get $c x] - $hl}] $hi [expr {[dict get $c x] + $hl}] $top
        }
    }
}

# an mcon at (x, y) on a column of net whose li1 may stop short of it: the
# column's li1 grown to hold it (the caller keeps y inside the column's
# clear span)
proc lsnres::_li_at {net x y} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set m [expr {[tpl::get rule mcon] / 2.0}]
    paint::net $net locali [expr {$x - $hl}] [expr {$y - $m}] [expr {$x + $hl}] [expr {$y + $m}]
}

# The resistor stage's own wiring: column 0 (net lo) joined across the
# middle, its other low-side columns joined on met1, its drains (net hi)
# joined on bar_y, and the two gate ties.  Returns the x of its column 0.
proc lsnres::_resistor {info lo hi} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set le [tpl::get rule li_enc2]
    set pw2 [expr {[tpl::get rule poly_w] / 2.0}]
    set rn [tpl::get plan row_n]
    set rp [tpl::get plan row_p]
    set h [tpl::get platform row_h]
    set cols [dict get $info cols]
    set c0 [lindex $cols 0]
    set x0 [dict get $c0 x]
    # column 0 across the middle
    lassign [dict get $c0 n] - nlo nhi
    lassign [dict get $c0 p] - plo phi
    paint::net $lo locali [expr {$x0 - $hl}] $nhi [expr {$x0 + $hl}] $plo
    # the nfet's other source columns (more than one finger) on met1
    set srcs [list $x0]
    foreach c [lrange $cols 1 end] {
        if {[dict get $c src] && [dict exists $c n]} {
            _li_at $lo [dict get $c x] [ys]
            lappend srcs [dict get $c x]
        }
    }
    if {[llength $srcs] > 1} {
        _li_at $lo $x0 [ys]
        paint::m1bar $lo [ys] $srcs
    }
    # the drains: the first is strapped by the stage, the others (nfet only)
    # reach bar_y
    set d [stage::drains $info]
    if {[llength $d] > 1} { stage::out_bar $hi $info [lindex $d end] }
    lassign [_ties_x $x0] xa xb
    # VPWR: li1 from the top rail down to a poly contact on row_n, the
    # contact's poly joined to every nfet finger on row_n
    paint::pcpad $xa $rn
    paint::net VPWR locali [expr {$xa - $hl}] [expr {$rn - $hl - $le}] [expr {$xa + $hl}] $h
    # (to the first finger over the pad's height, no notch under poly.2;
    # to the others by a poly_w strap)
    set gates [dict get $info gates]
    set py [expr {$hl + [tpl::get rule pc_enc2]}]
    paint::rect poly $xa [expr {$rn - $py}] [lindex $gates 0] [expr {$rn + $py}]
    paint::rect poly $xa [expr {$rn - $pw2}] [lindex $gates end] [expr {$rn + $pw2}]
    # VGND: li1 from the bottom rail up to a poly contact on row_p, whose
    # pad overlaps the bleeder's gate (the stage draws it down to row_p)
    paint::pcpad $xb $rp
    paint::net VGND locali [expr {$xb - $hl}] 0 [expr {$xb + $hl}] [expr {$rp + $hl + $le}]
    return $x0
}

proc lsnres::_draw {cell p} {
    lassign [_place $p] W specs
    ls::frame $W
    foreach s {I L X3 R X4 O} { set st($s) [stage::draw [dict get $specs $s]] }
    foreach s {I L X3 R X4 O} { set x($s) [dict get $st($s) x0] }
    set yh [yh]

    set in  [stage::in_pad A $x(I)]
    ls::vddl_taps $st(I)
    # inb: I's drain to L's nfet contact
    stage::out_bar inb $st(I) $x(L)
    # the latch nfet drains on bar_y to the resistor's column 0
    _ndrains_up $st(L)
    _ndrains_up $st(R)
    stage::out_bar nq $st(L) $x(X3)
    stage::out_bar q $st(R) $x(X4)
    _resistor $st(X3) nq nqh
    _resistor $st(X4) q qh
    # qh: X4's drains to O's input
    stage::out_bar qh $st(X4) $x(O)
    stage::in_pad qh $x(O)
    set out [stage::out_bar X $st(O)]
    # the latch pfet drains to their resistor's drains on met1
    foreach s {L R} xs {X3 X4} net {nqh qh} {
        set xl {}
        foreach c [_drains_of $st($s) p] {
            _li_at $net [dict get $c x] $yh
            lappend xl [dict get $c x]
        }
        set dx [lindex [stage::drains $st($xs)] 0]
        _li_at $net $dx $yh
        paint::m1bar $net $yh [concat $xl [list $dx]]
    }
    # the crossings on met1
    paint::m1bar A  [tpl::get plan row_n]  [list $x(I) $x(R)]
    paint::m1bar q  [tpl::get plan row_p]  [list $x(L) $x(X4)]
    paint::m1bar nq [tpl::get plan row_p2] [list $x(X3) $x(R)]
    ls::ports $W $in $out
    return $W
}

