# Topology "lsmirror": the current-mirror up-converter made for VDDL down
# to 0.5 V, 9 transistors: a pfet Wilson current mirror at VDDH (after
# Luetkemeier and Rueckert, "A subthreshold to above-threshold level shifter
# comprising a Wilson current mirror", IEEE TCAS-II 2010) whose input
# current is sunk by an nfet gated by A, and whose output node m is pulled
# down through a pass nfet gated by VDDL from A itself.
#
#   MN1  nfet, gate A, ra to VGND: the mirror's input current
#   MP1  pfet, gate rb, VPWR to ra: the Wilson's feedback device
#   MP2  pfet, gate and drain rb, VPWR to rb: the diode of the output branch
#   MP3  pfet, gate ra, rb to m: the output device
#   MNP  nfet, gate VDDL, between m and A: pulls m down while A is low
#   IB   inverter at VDDH m -> mb; IO output inverter mb -> X  (X = A)
#
# The reading of the circuit taken here, and why:
#  - The Wilson as drawn in the paper: MN1 sinks from ra, MP3 conducts
#    from the diode node rb to m while ra is low, MP1 copies the output
#    branch's current (through the diode MP2) back into ra.  Once m is high
#    the output branch carries no current, rb rises to VDDH and MP1 turns off, so
#    the mirror quenches: what it draws while A is high is the diode's
#    decaying tail, not a standing current.
#  - m's pull-down: the paper's reading drives a second nfet from an
#    inverter at VDDL (inb).  Here that inverter's pfet would sit in the
#    cell's VDDH well, its body reverse-biased by VDDH - VDDL; measured
#    (schematic, lvt pfet L 0.35, VSG 0.5 V, body at 1.8 V): 1.0 nA/um at
#    ss -40 C and 0.13 nA/um at sf -40 C, against 185 and 62 nA/um with the
#    body at its source.  inb could not rise within the sweep's 500 ns at ss
#    or sf -40 C (a schematic study converted at tt, ss 100 C and fs -40 C
#    only), and a VDDL well of its own cannot sit in an abutted row
#    (nwell.2a to the rows above and below).  So the second input nfet is
#    MNP, gated by VDDL with its source on A: its VGS is VDDL - A, the value
#    inb would have, with no VDDL pfet at all.  While A is low it sinks m
#    (into the input's driver, which holds A at VGND); while A is high it is
#    off (VGS 0).  The cell draws no current from VDDL (a gate only), and
#    A is a diffusion pin (as the pass-gate converters' A).
#  - m's high level is the diode's: VDDH minus MP2's VSG at the current
#    left (about 1.45 V of 1.80 at the end of a microsecond), so m drives a
#    small inverter IB, and IO gives X the full swing and the polarity.
#  - The pfets of the mirror are lvt (L >= 0.35): with standard pfets the
#    diode's drop held m under the inverter's threshold for tens of ns at
#    ss -40 C, VDDH 1.60 V (ss_n40C_1v60); the nfets MN1 and MNP are long
#    (0.5 um): at 0.5 V an lvt nfet of L 0.5 gives 12 times the current of
#    one of L 0.15 at ss -40 C (reverse short-channel effect, measured).
# One drive only (trimsizer__lsmirror_1): at VDDL 0.5 V the mirror's
# nanoseconds to tens of nanoseconds are the delay, and the output stage's
# tens of picoseconds at VDDH do not move it; a larger load is better
# driven by a row buffer after the converter than by a wider IO in it.
#
# Parameters (um; totals over fingers):
#   wpass nfpass lpass fpass   MNP in nfpass fingers, gate length, flavour
#   w3 nf3 l3 f3               MP3 on the first nf3 of MNP's fingers
#   w2 nf2 l2 f2               MP2 (its own pfet-only stage)
#   wn1 nf1 ln1 fn1            MN1
#   wp1 nfp1 lp1 fp1           MP1 on the first nfp1 of MN1's fingers
#   wnb wpb lpb fpb            IB (one finger; its pfet's length, flavour)
#   wno wpo nfo                IO
# Floorplan, left to right: P | D | W | IB | IO, each a stage of
# gen/stage.tcl.
#   P  split: MNP below (sources A, drains m, gate VDDL at row_n), MP3 above
#      (sources rb, drains m, gate ra at row_p); A's pin is P's column 0
#   D  pfet only: MP2, gate pad at pad_y tied by li1 to its drains (the
#      diode), and on along pad_y to W's pfet gate pad (rb)
#   W  split: MN1 below (gate A at row_n), MP1 above (gate rb at row_p),
#      drains ra
#   A    met1 over P's sources at their middle, on to W's column 0, up to
#        MN1's gate contact
#   m    met1 on pad_y from P's first drain to IB's pad
#   ra   met1 from MP3's gate contact (P column 0, row_p) up to ya (m1_sp
#        above m's met1) and along it to W's first drain
#   rb   li1 along pad_y (D's gate pad, D's drains, W's pfet gate pad);
#        met1 below the VPWR rail from P's pfet sources to D's drains
#   VDDL met2 strap, via and mcon onto MNP's gate contact

namespace eval lsmirror {}

# The parameter table (gen/stage.tcl, "the parameter table").  P and W are
# split stages (row_n, row_p), D a pfet-only stage, IB and IO shared ones.
proc lsmirror::_params {cell} {
    set rowS [list 1 [tpl::get plan row_n] [tpl::get plan row_p]]
    set row0 [list 0]
    return [list \
        [list nfpass nf [dict create dev n default 4]] \
        [list wpass w [dict create dev n nf [list nfpass] row $rowS default 2.6]] \
        [list lpass l [dict create dev n default 0.5]] \
        [list fpass fl [dict create dev n w wpass l lpass opt 1 default nfet_01v8_lvt]] \
        [list nf3 nf [dict create dev p le nfpass default 1]] \
        [list w3 w [dict create dev p nf [list nf3] row $rowS default 0.42]] \
        [list l3 l [dict create dev p default 0.35]] \
        [list f3 fl [dict create dev p w w3 l l3 opt 1 default pfet_01v8_lvt]] \
        [list nf2 nf [dict create dev p default 1]] \
        [list w2 w [dict create dev p nf [list nf2] row $row0 default 0.84]] \
        [list l2 l [dict create dev p default 0.35]] \
        [list f2 fl [dict create dev p w w2 l l2 opt 1 default pfet_01v8_lvt]] \
        [list nf1 nf [dict create dev n default 4]] \
        [list wn1 w [dict create dev n nf [list nf1] row $rowS default 2.6]] \
        [list ln1 l [dict create dev n default 0.5]] \
        [list fn1 fl [dict create dev n w wn1 l ln1 opt 1 default nfet_01v8_lvt]] \
        [list nfp1 nf [dict create dev p le nf1 default 1]] \
        [list wp1 w [dict create dev p nf [list nfp1] row $rowS default 0.42]] \
        [list lp1 l [dict create dev p default 0.35]] \
        [list fp1 fl [dict create dev p w wp1 l lp1 opt 1 default pfet_01v8_lvt]] \
        [list wnb w [dict create dev n row $row0 pair wpb default 0.42]] \
        [list wpb w [dict create dev p row $row0 default 0.42]] \
        [list lpb l [dict create dev p default 0.15]] \
        [list fpb fl [dict create dev p w wpb l lpb opt 1 default pfet_01v8]] \
        [list nfo nf [dict create dev n default 1]] \
        [list wno w [dict create dev n nf [list nfo] row $row0 pair wpo default 0.64]] \
        [list wpo w [dict create dev p nf [list nfo] row $row0 default 1.0]]]
}
proc lsmirror::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lsmirror::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

# stage specs, placed left to right; returns {W specs} (dict P D W IB IO)
proc lsmirror::_place {p} {
    set l [dict get [tpl::get dev n] l]
    set t [_params ""]
    set gap [tpl::get plan stage_gap]
    set x [tpl::get plan col0]
    set specs {}
    foreach {name spec} [list \
        P [dict create nf [dict get $p nfpass] nfp [dict get $p nf3] \
               ln [dict get $p lpass] lp [dict get $p l3] \
               wn [expr {[dict get $p wpass] / double([dict get $p nfpass])}] \
               wp [expr {[dict get $p w3] / double([dict get $p nf3])}] \
               gn VDDL gp ra sn A sp rb dn m dp m \
               fn [stage::value $t $p fpass] fp [stage::value $t $p f3]] \
        D [dict create nf [dict get $p nf2] lp [dict get $p l2] wn 0 \
               wp [expr {[dict get $p w2] / double([dict get $p nf2])}] \
               gn rb gp rb sp VPWR dp rb fp [stage::value $t $p f2]] \
        W [dict create nf [dict get $p nf1] nfp [dict get $p nfp1] \
               ln [dict get $p ln1] lp [dict get $p lp1] \
               wn [expr {[dict get $p wn1] / double([dict get $p nf1])}] \
               wp [expr {[dict get $p wp1] / double([dict get $p nfp1])}] \
               gn A gp rb sn VGND sp VPWR dn ra dp ra \
               fn [stage::value $t $p fn1] fp [stage::value $t $p fp1]] \
        IB [dict create nf 1 ln $l lp [dict get $p lpb] wn [dict get $p wnb] wp [dict get $p wpb] \
               gn m gp m sn VGND sp VPWR dn mb dp mb fp [stage::value $t $p fpb]] \
        IO [dict create nf [dict get $p nfo] ln $l lp $l \
               wn [expr {[dict get $p wno] / double([dict get $p nfo])}] \
               wp [expr {[dict get $p wpo] / double([dict get $p nfo])}] \
               gn mb gp mb sn VGND sp VPWR dn X dp X]] {
        dict set spec x0 $x
        dict set specs $name $spec
        set x [expr {[stage::xlast $spec] + $gap}]
    }
    set o [dict get $specs IO]
    set W [stage::cell_width [stage::xlast $o] [stage::col_x $o 1]]
    return [list $W $specs]
}

proc lsmirror::width {cell p} { return [lindex [_place $p] 0] }

# met1 geometry of the drawing: the heights of the
# routes (see the header)
proc lsmirror::_tracks {} {
    set hm [expr {[tpl::get rule mcon] / 2.0 + [tpl::get rule m1_enc]}]
    # ra: m1_sp above m's met1 on pad_y
    set ya [tpl::snap [expr {[tpl::get plan pad_y] + 2 * $hm + [tpl::get rule m1_sp]}]]
    # rb: the highest met1 that keeps m1_sp from the VPWR rail
    set ytop [expr {[tpl::get platform row_h] - [tpl::get platform rail_m1_hw] - [tpl::get rule m1_sp] - $hm}]
    return [list $hm $ya $ytop]
}

proc lsmirror::_draw {cell p} {
    lassign [_place $p] W specs
    ls::frame $W
    foreach s {P D W IB IO} { set st($s) [stage::draw [dict get $specs $s]] }
    foreach s {P D W IB IO} { set x($s) [dict get $st($s) x0] }
    lassign [_tracks] hm ya ytop
    set hm2 [expr {[tpl::get rule mcon] / 2.0 + [tpl::get rule m1_enc2]}]
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set liw2 [expr {[tpl::get rule li_w] / 2.0}]
    set padhw [expr {$hl + [tpl::get rule li_enc2]}]
    set rown [tpl::get plan row_n]
    set rowp [tpl::get plan row_p]
    set pady [tpl::get plan pad_y]
    set dP [stage::drains $st(P)]
    set dW [stage::drains $st(W)]

    # A: the pin on P's column 0, its sources joined on met1 at their middle
    set in [ls::pass_pin $st(P)]
    lassign [dict get [lindex [dict get $st(P) cols] 0] n] - nlo nhi
    set yA [tpl::snap [expr {($nlo + $nhi) / 2.0}]]
    set srcs {}
    foreach c [dict get $st(P) cols] {
        if {[dict get $c src] && [dict exists $c n]} { lappend srcs [dict get $c x] }
    }
    if {[llength $srcs] == 1} { paint::m1bar A $yA $srcs }
    # on to W's column 0 and up to MN1's gate contact
    # (each lone mcon enclosed by m1_enc2 on both sides in x, m1.5)
    paint::net A metal1 [lindex $srcs end] [expr {$yA - $hm}] [expr {$x(W) + $hm2}] [expr {$yA + $hm}]
    paint::net A metal1 [expr {$x(W) - $hm2}] [expr {$yA - $hm}] [expr {$x(W) + $hm2}] [expr {$rown + $hm}]
    paint::cut mcon $x(W) $rown
    # VDDL onto MNP's gate contact
    ls::vddl_via $x(P) $rown

    # m: P's drains on bar_y, then met1 on pad_y to IB's pad
    if {[llength $dP] > 1} { stage::out_bar m $st(P) [lindex $dP end] }
    stage::in_pad m $x(IB)
    paint::m1bar m $pady [list [lindex $dP 0] $x(IB)]

    # ra: W's drains on bar_y; met1 from MP3's gate contact up to ya, along
    # it to W's first drain
    if {[llength $dW] > 1} { stage::out_bar ra $st(W) [lindex $dW end] }
    paint::cut mcon $x(P) $rowp
    paint::net ra metal1 [expr {$x(P) - $hm2}] [expr {$rowp - $hm}] [expr {$x(P) + $hm2}] [expr {$ya + $hm}]
    paint::cut mcon [lindex $dW 0] $ya
    paint::net ra metal1 [expr {$x(P) - $hm2}] [expr {$ya - $hm}] [expr {[lindex $dW 0] + $hm2}] [expr {$ya + $hm}]

    # rb: li1 along pad_y from D's gate pad over D's drains (the diode) to
    # W's pfet gate pad, each of D's drains down to it
    foreach c [dict get $st(D) cols] {
        if {[dict get $c src]} continue
        lassign [dict get $c p] - plo phi
        paint::net rb locali [expr {[dict get $c x] - $hl}] [expr {$pady - $hl}] [expr {[dict get $c x] + $hl}] $plo
    }
    paint::net rb locali [expr {$x(D) + $padhw}] [expr {$pady - $hl}] $x(W) [expr {$pady + $hl}]
    paint::net rb locali [expr {$x(W) - $hl}] [expr {$pady - $hl}] [expr {$x(W) + $hl}] $rowp
    # and on met1 below the VPWR rail from P's pfet sources to D's drains:
    # at the middle of P's source li1, no higher than ytop; each source and
    # drain li1 grown to hold the mcon
    lassign [dict get [lindex [dict get $st(P) cols] 0] p] - plo phi
    set yb [tpl::snap [expr {min(($plo + $phi) / 2.0, $ytop)}]]
    set xb {}
    foreach s {P D} {
        foreach c [dict get $st($s) cols] {
            if {![dict exists $c p]} continue
            if {$s eq "P" && ![dict get $c src]} continue
            if {$s eq "D" && [dict get $c src]} continue
            lassign [dict get $c p] - lo hi
            set cx [dict get $c x]
            if {$lo > $yb - $hl - 1e-9} { paint::net rb locali [expr {$cx - $hl}] [expr {$yb - $hl}] [expr {$cx + $hl}] $lo }
            if {$hi < $yb + $hl + 1e-9} { paint::net rb locali [expr {$cx - $hl}] $hi [expr {$cx + $hl}] [expr {$yb + $hl}] }
            lappend xb $cx
        }
    }
    paint::m1bar rb $yb $xb

    # the inverters
    stage::out_bar mb $st(IB) $x(IO)
    stage::in_pad mb $x(IO)
    set out [stage::out_bar X $st(IO)]
    ls::ports $W $in $out
    return $W
}

