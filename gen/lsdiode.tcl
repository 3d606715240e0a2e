# Topology "lsdiode": the diode-limited DCVS up-converter, 10 transistors.
#
# Seed paper ("Design Of Level Shifter Using Dual Cascode Voltage Switch For
# Low Power Application", "(B) DIODE BASED VOLTAGE LEVEL SHIFTER"): "The diodes p1 and p2 are meant to limit the pull
# up strength of p3 and p4".  Its figures are missing; the reading taken
# here is the DCVS of gen/lsdcvs.tcl with a diode-connected pfet (gate tied
# to its drain) in series between VPWR and the source of each latch pfet:
#
#   I   inverter at VDDL:  A -> inb          (MPI source VDDL, MNI)
#   D3  diode MD3:         VPWR -> m3, gate m3
#   L   half latch:        MN3 gate inb, MP3 gate q, source m3, drains nq
#   D4  diode MD4:         VPWR -> m4, gate m4
#   R   half latch:        MN4 gate A,   MP4 gate nq, source m4, drains q
#   O   inverter at VDDH:  q -> X
#
# Why this reading: the diode limits the current the latch pfet can give
# while the input nfet fights it (the text's "limit the pull up strength"),
# and it is the one series position where a two-terminal diode sits in each
# branch without touching the latch's cross-coupling.  Nothing is added: a
# weak restoring pfet on q (VPWR to q, gate X, 0.42/1.0 um) was simulated on
# the schematic at VDDL 0.8 V at the five sweep corners and changed neither
# the settled levels (q reaches VDDH within the period: the diode keeps
# conducting below threshold) nor the slow edge (within 3 %: X falls once q
# has crossed the output inverter's threshold, before the keeper turns
# on), and it slowed the rising edge by 18 to 33 %: so it is left out.
# What the reading costs: a latch pfet's source sits a diode drop below
# VDDH while its body is in the VDDH well, so body effect raises its
# threshold.  With standard-Vt diodes and latch pfets (L 0.15 um) the
# schematic's output did not fall at ss and sf -40 C, at VDDL 0.8 V nor at
# 1.26 V (at ss -40 C q stayed under 0.1 V for 10 ns); with lvt ones
# (L >= 0.35 um) it converts at every sweep corner at 0.8 V.  The flavours
# and lengths are parameters: the seeds take lvt, the loop moves them.
#
# Parameters (um; totals over fingers):
#   wni wpi nfi lpi fpi    I, as lsdcvs (fpi: the VDDL pfet's flavour)
#   wd3 nfd3 ld3 fd3       D3: MD3 in nfd3 fingers, gate length, flavour
#   wn3 nf3 wp3 nfp3 lp3   L: MN3 in nf3 fingers, MP3 in the first nfp3
#   fp3 fn3                   of them, gate length lp3, flavours
#   wd4 nfd4 ld4 fd4       D4: MD4
#   wn4 nf4 wp4 nfp4 lp4   R: likewise
#   fp4 fn4
#   wno wpo nfo            O
# Floorplan, left to right: I | D3 | L | D4 | R | O, each a stage of
# gen/stage.tcl.  D3 and D4 are pfet-only stages (sources on VPWR, drains m3
# / m4); each diode's gate contact sits over its column 0 at pad_y and an
# li1 tie under the source columns joins it to every drain column (the
# must-fail case "diode_cut" removes it).  m3 and m4 are contacted in the
# diode's drains and in the latch pfet's sources and joined on met1 on a
# track under the VPWR rail, so each intermediate node has contacts of its
# own, as lskeep's m.  The rest is lsdcvs's routing:
#   inb  li1 bar from I's drain to L's nfet contact (under D3)
#   A    met1 on row_n from the input pad to R's nfet contact
#   q    met1 on row_p from R's drain to L's pfet contact; li1 bar to O
#   nq   met1 on row_p2 from L's drain to R's pfet contact
#   VDDL met2 strap, via and mcon onto I's pfet source

namespace eval lsdiode {}

# The parameter table (gen/stage.tcl, "the parameter table"): the DCVS
# family's rows (gen/lsframe.tcl) and the diodes'.  I, D3, D4 and O sit in the row's shared stage (D3, D4 pfets only); L and R are split
# stages, R's pfet contact a met1 row higher (row_p2).
proc lsdiode::_params {cell} {
    set row0 [list 0]
    set t [ls::in_params]
    foreach s {3 4} {
        lappend t [list nfd$s nf [dict create dev p default 1]] \
                  [list wd$s w [dict create dev p nf [list nfd$s] row $row0 default 0.42]] \
                  [list ld$s l [dict create dev p default 0.15]] \
                  [list fd$s fl [dict create dev p w wd$s l ld$s opt 1 default pfet_01v8]]
        lappend t {*}[ls::half_params $s]
    }
    lappend t {*}[ls::out_params]
    return $t
}
proc lsdiode::_defaults {cell} { return [stage::defaults [_params $cell]] }

proc lsdiode::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

# stage specs, placed left to right; returns {W {I D3 L D4 R O}}
proc lsdiode::_place {p} {
    set l [dict get [tpl::get dev n] l]
    set t [_params ""]
    set named [list I [ls::in_spec $t $p]]
    foreach s {3 4} side {L R} dr {nq q} {
        # the diode: pfets only, gate and drain on m<s>, sources on VPWR
        lappend named D$s [dict create nf [dict get $p nfd$s] ln $l lp [dict get $p ld$s] \
                               wn 0 wp [expr {[dict get $p wd$s] / double([dict get $p nfd$s])}] \
                               gn m$s gp m$s sp VPWR dp m$s fp [stage::value $t $p fd$s]]
        lappend named $side [ls::half_spec $t $p $s m$s $dr $dr]
    }
    lappend named O [ls::out_spec $p q]
    return [ls::place_named $named]
}

proc lsdiode::width {cell p} { return [lindex [_place $p] 0] }

# The diode's tie: li1 at pad_y from its gate contact (column 0) under the
# source columns to the last drain column, and every drain column's li1
# down to it.  The source columns' li1 stops li_sp above (stage.tcl:
# p_src_bot), so the tie passes under them.
proc lsdiode::_tie {info net} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set y [tpl::get plan pad_y]
    set x0 [dict get $info x0]
    set ds [stage::drains $info]
    paint::net $net locali $x0 [expr {$y - $hl}] [expr {[lindex $ds end] + $hl}] [expr {$y + $hl}]
    foreach c [dict get $info cols] {
        if {[dict get $c src]} continue
        lassign [dict get $c p] - lo hi
        set x [dict get $c x]
        paint::net $net locali [expr {$x - $hl}] [expr {$y - $hl}] [expr {$x + $hl}] $lo
    }
}

# The height of the met1 that joins a diode's drain to its latch pfet's
# sources: under the VPWR rail (m1_sp from it) and m1_sp above the nq met1
# on row_p2, as near the middle of the two li1 columns as that allows.
proc lsdiode::_m_y {ca cb} {
    set h1 [expr {[tpl::get rule mcon] / 2.0 + [tpl::get rule m1_enc]}]
    set ytop [expr {[tpl::get platform row_h] - [tpl::get platform rail_m1_hw] - [tpl::get rule m1_sp] - $h1}]
    set ybot [expr {[tpl::get plan row_p2] + 2 * $h1 + [tpl::get rule m1_sp]}]
    lassign $ca - a1 b1
    lassign $cb - a2 b2
    return [tpl::snap [expr {min(max((max($a1, $a2) + min($b1, $b2)) / 2.0, $ybot), $ytop)}]]
}

# m<s>: the diode's first drain column and every pfet source column of the
# latch stage, joined on met1 at _m_y; a column whose li1 does not hold the
# mcon there is grown to it (inside the stage's li1 limits: above the latch
# stage's pfet contact by li_sp, below the rail by li_sp)
proc lsdiode::_join {net d st} {
    set hl [expr {[tpl::get rule licon] / 2.0}]
    set mc2 [expr {[tpl::get rule mcon] / 2.0}]
    set dc [lindex [dict get $d cols] 1]
    set cols [list $dc]
    foreach c [dict get $st cols] {
        if {[dict get $c src] && [dict exists $c p]} { lappend cols $c }
    }
    set y [_m_y [dict get $dc p] [dict get [lindex $cols 1] p]]
    set xs {}
    foreach c $cols {
        lassign [dict get $c p] - lo hi
        set x [dict get $c x]
        if {$lo > $y - $mc2 + 1e-9 || $hi < $y + $mc2 - 1e-9} {
            paint::net $net locali [expr {$x - $hl}] [expr {min($lo, $y - $mc2)}] [expr {$x + $hl}] [expr {max($hi, $y + $mc2)}]
        }
        lappend xs $x
    }
    paint::m1bar $net $y $xs
}

proc lsdiode::_draw {cell p} {
    lassign [_place $p] W specs
    ls::frame $W
    foreach s {I D3 L D4 R O} { set st($s) [stage::draw [dict get $specs $s]] }
    foreach s {I L R O} { set x($s) [dict get $st($s) x0] }
    set dL [lindex [stage::drains $st(L)] 0]
    set dR [lindex [stage::drains $st(R)] 0]

    set in  [stage::in_pad A $x(I)]
    ls::vddl_taps $st(I)
    # inb: I's drain under D3 to L's nfet contact; nq and q drains on bar_y
    stage::out_bar inb $st(I) $x(L)
    stage::out_bar nq $st(L) [lindex [stage::drains $st(L)] end]
    stage::out_bar q $st(R) $x(O)
    stage::in_pad q $x(O)
    set out [stage::out_bar X $st(O)]
    # the crossings on met1
    paint::m1bar A  [tpl::get plan row_n]  [list $x(I) $x(R)]
    paint::m1bar q  [tpl::get plan row_p]  [list $x(L) $dR]
    paint::m1bar nq [tpl::get plan row_p2] [list $dL $x(R)]
    # the diodes: gate tied to drain, drain on to the latch pfet's sources
    _tie $st(D3) m3
    _tie $st(D4) m4
    _join m3 $st(D3) $st(L)
    _join m4 $st(D4) $st(R)
    ls::ports $W $in $out
    return $W
}

