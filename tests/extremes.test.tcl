# The generators at the edges of what they accept: every width at the most
# the row holds per finger (read from the template through stage::wmax, never
# typed here), the longest gate lengths, every device at its minimum, and
# chain stages with and without their met1 straps (st<i>), over an even and
# an odd finger count and a skewed stage, and every device flavour of the
# template (standard and lvt nfets, standard, hvt and lvt pfets) side by side.
# Each such cell must still be DRC clean (Magic full and the KLayout deck,
# between taps and abutted in one array) and LVS clean: the limits the
# generator enforces are the ones its layout needs.

source $root/gen/stage.tcl
namespace eval ex {}

proc ex::floor_grid {w} {
    set g [tpl::grid]
    return [format %.3f [expr {floor($w / $g + 1e-9) * $g}]]
}
proc ex::maxw {split kind n {yn ""} {yp ""}} {
    lassign [stage::wmax $split $yn $yp] wn wp
    return [floor_grid [expr {$n * ($kind eq "n" ? $wn : $wp)}]]
}

proc ex::cases {} {
    set lmax [lindex [lsort -real [tpl::get plan l_alt]] end]
    set rn [tpl::get plan row_n]
    set rp [tpl::get plan row_p]
    set rp2 [tpl::get plan row_p2]
    set tail [list wn1 [maxw 0 n 4] wp1 [maxw 0 p 2] nf1 4 nfp1 2 lp1 $lmax \
                  wn2 [maxw 0 n 2] wp2 [maxw 0 p 2] nf2 2]
    set tail_min {wn1 0.42 wp1 0.42 nf1 1 nfp1 1 lp1 0.15 wn2 0.42 wp2 0.42 nf2 1}
    return [list \
        trimsizer__inv_2 [list wn1 [maxw 0 n 2] wp1 [maxw 0 p 2] nf1 2 st1 1] \
        trimsizer__buf_2 [list wn1 0.42 wp1 0.42 nf1 1 wn2 [maxw 0 n 3] wp2 [maxw 0 p 3] nf2 3 st1 0 st2 1] \
        trimsizer__clkinv_4 [list wn1 [maxw 0 n 2] wp1 [maxw 0 p 4] nf1 4 nfn1 2 st1 1] \
        trimsizer__clkbuf_2 [list wn1 0.42 wp1 [maxw 0 p 2] nf1 2 nfn1 1 wn2 [maxw 0 n 1] wp2 [maxw 0 p 3] nf2 3 nfn2 1 st1 1 st2 0] \
        trimsizer__lsdcvs_1 [list wni [maxw 0 n 1] wpi [maxw 0 p 1] \
            wn3 [maxw 1 n 2 $rn $rp] nf3 2 wp3 [maxw 1 p 1 $rn $rp] nfp3 1 lp3 $lmax \
            wn4 [maxw 1 n 3 $rn $rp2] nf4 3 wp4 [maxw 1 p 2 $rn $rp2] nfp4 2 lp4 $lmax \
            wno [maxw 0 n 2] wpo [maxw 0 p 2] nfo 2 fp3 pfet_01v8_hvt fn4 nfet_01v8] \
        trimsizer__lsdcvs_2 {wni 0.42 wpi 0.42 wn3 0.42 nf3 1 wp3 0.42 nfp3 1 lp3 0.35 wn4 0.42 nf4 1 wp4 0.42 nfp4 1 lp4 0.15 wno 0.42 wpo 0.42 nfo 1
                             fn3 nfet_01v8 fp3 pfet_01v8_lvt fp4 pfet_01v8_hvt} \
        trimsizer__lsdiode_1 [list wni [maxw 0 n 1] wpi [maxw 0 p 1] \
            wd3 [maxw 0 p 2] nfd3 2 ld3 $lmax fd3 pfet_01v8_hvt \
            wn3 [maxw 1 n 2 $rn $rp] nf3 2 wp3 [maxw 1 p 1 $rn $rp] nfp3 1 lp3 $lmax \
            wd4 [maxw 0 p 3] nfd4 3 ld4 0.35 fd4 pfet_01v8_lvt \
            wn4 [maxw 1 n 3 $rn $rp2] nf4 3 wp4 [maxw 1 p 2 $rn $rp2] nfp4 2 lp4 $lmax \
            wno [maxw 0 n 2] wpo [maxw 0 p 2] nfo 2 fp3 pfet_01v8_hvt fn4 nfet_01v8] \
        trimsizer__lsdiode_2 {wni 0.42 wpi 0.42 wd3 0.42 nfd3 1 ld3 0.15 wn3 0.42 nf3 1 wp3 0.42 nfp3 1 lp3 0.35
                              wd4 0.42 nfd4 1 ld4 0.15 wn4 0.42 nf4 1 wp4 0.42 nfp4 1 lp4 0.15 wno 0.42 wpo 0.42 nfo 1
                              fn3 nfet_01v8 fp3 pfet_01v8_lvt fd4 pfet_01v8_hvt} \
        trimsizer__lspass_1 [concat [list wpass [maxw 1 n 3] nfpass 3 wk [maxw 1 p 1] lk $lmax] $tail] \
        trimsizer__lspass_2 [concat {wpass 0.42 nfpass 1 wk 0.42 lk 0.15} $tail_min] \
        trimsizer__lskeep_1 [concat [list wpass [maxw 1 n 3] nfpass 3 w3 [maxw 1 p 1] wk4 [maxw 0 p 1] lk4 $lmax] $tail] \
        trimsizer__lskeep_2 [concat {wpass 0.42 nfpass 1 w3 0.42 wk4 0.42 lk4 0.15} $tail_min] \
        trimsizer__lsnres_1 [list nfi 2 wni [maxw 0 n 2] wpi [maxw 0 p 2] lpi $lmax fpi pfet_01v8_lvt \
            nf3 3 nfp3 3 wn3 [maxw 1 n 3 $rn $rp] wp3 [maxw 1 p 3 $rn $rp] lp3 $lmax fp3 pfet_01v8_hvt fn3 nfet_01v8 \
            nf4 3 nfp4 2 wn4 [maxw 1 n 3 $rn $rp2] wp4 [maxw 1 p 2 $rn $rp2] lp4 $lmax fp4 pfet_01v8_lvt \
            nfr3 3 wr3 [maxw 1 n 3 $rn $rp] lr3 $lmax fr3 nfet_01v8 wb3 [maxw 1 p 1 $rn $rp] \
            nfr4 2 wr4 [maxw 1 n 2 $rn $rp] lr4 0.15 wb4 0.42 nfo 2 wno [maxw 0 n 2] wpo [maxw 0 p 2]] \
        trimsizer__lsnres_2 {nfi 1 wni 0.42 wpi 0.42 nf3 1 nfp3 1 wn3 0.42 wp3 0.42 lp3 0.15 nf4 1 nfp4 1 wn4 0.42 wp4 0.42 lp4 0.15
                             fp4 pfet_01v8_hvt fn4 nfet_01v8 nfr3 1 wr3 0.42 lr3 0.15 fr3 nfet_01v8 wb3 0.42
                             nfr4 1 wr4 0.42 lr4 0.5 wb4 0.42 wno 0.42 wpo 0.42 nfo 1} \
        trimsizer__lsmirror_1 [list nfpass 3 wpass [maxw 1 n 3 $rn $rp] lpass $lmax fpass nfet_01v8 \
            nf3 2 w3 [maxw 1 p 2 $rn $rp] l3 $lmax f3 pfet_01v8_hvt nf2 2 w2 [maxw 0 p 2] l2 $lmax f2 pfet_01v8 \
            nf1 3 wn1 [maxw 1 n 3 $rn $rp] ln1 $lmax fn1 nfet_01v8 nfp1 2 wp1 [maxw 1 p 2 $rn $rp] lp1 $lmax fp1 pfet_01v8_lvt \
            wnb [maxw 0 n 1] wpb [maxw 0 p 1] lpb $lmax fpb pfet_01v8_hvt nfo 2 wno [maxw 0 n 2] wpo [maxw 0 p 2]]]
}

test generator_extremes_drc_and_lvs_clean {
    set d [t::scratch extremes]
    file mkdir $d/sizing
    set names {}
    foreach {c p} [ex::cases] {
        set f [open $d/sizing/$c.tcl w]
        puts $f "set sizing {\n    cell $c\n    params {$p}\n}"
        close $f
        lappend names $c
    }
    set env(TS_BUILD) $d/build; set env(TS_SIZING) $d/sizing; set env(TS_CELLS) $names
    t::sh {*}$t::magic $root/gen/build.tcl < /dev/null
    set env(TS_MAGDIR) $d/build/mag; set env(TS_OUT) $d/drc
    t::sh {*}$t::magic $root/checks/arrange.tcl < /dev/null
    unset env(TS_MAGDIR)
    set env(TS_LAYOUT) $d/build/lvs; set env(TS_OUT) $d/lvs
    t::sh netgen -batch source $root/checks/lvs.tcl
    t::sh -status st tclsh $root/checks/lvsjudge.tcl
    unset env(TS_BUILD) env(TS_SIZING) env(TS_CELLS) env(TS_LAYOUT) env(TS_OUT)
    set kl $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    t::sh sh -c "cd $d/drc && klayout -b -r $kl -rd input=arrangements.gds -rd top_cell=arrangements -rd report=kl.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > kl.log 2>&1"
    t::sh -status st tclsh $root/checks/lyrdb.tcl $d/drc/kl.lyrdb $d/drc/kl.txt
    set bad {}
    set m [t::read $d/drc/magic.txt]
    if {![regexp {total 0\n} $m]} { lappend bad "Magic DRC:\n[string range $m 0 1500]" }
    set k [t::read $d/drc/kl.txt]
    if {![regexp {total 0\n} $k]} { lappend bad "KLayout DRC:\n$k" }
    set l [t::read $d/lvs/summary.txt]
    if {[regexp {FAIL} $l]} { lappend bad "LVS:\n$l" }
    t::sh -status st tclsh $root/checks/vt.tcl $d/vt $d/build/gds $d/build/pex {*}$names
    if {$st} { lappend bad "Vt implants:\n[t::read $d/vt/vt.txt]" }
    t::assert {![llength $bad]} [join $bad "\n"]
}

# Must fail: the lvtn band left whole over a standard-Vt nfet (what the
# band's split, paint::lvtn_hint, prevents) makes it an lvt device in the
# GDS while the extraction and LVS still see nfet_01v8; checks/vt.tcl must
# name it.  The cell of tests/cases/flavours/ first passes as drawn.
test vt_implant_over_a_standard_nfet_is_caught {
    set d [t::scratch vt_damage]
    set c trimsizer__lsdcvs_2
    set env(TS_BUILD) $d/build; set env(TS_SIZING) $root/tests/cases/flavours; set env(TS_CELLS) $c
    t::sh {*}$t::magic $root/gen/build.tcl < /dev/null
    unset env(TS_BUILD) env(TS_SIZING) env(TS_CELLS)
    t::sh -status st tclsh $root/checks/vt.tcl $d/ok $d/build/gds $d/build/pex $c
    t::assert {$st == 0} "the cell as drawn differs: [t::read $d/ok/vt.txt]"
    # the fault lvtn_whole: lvtn over the whole nfet half, in a copy of the cell
    set bad [fault::plant lvtn_whole $d/bad -in $d/build/mag -sizing $root/tests/cases/flavours]
    t::sh -status st tclsh $root/checks/vt.tcl $d/out $bad $d/build/pex $c
    set r [t::read $d/out/vt.txt]
    t::assert {$st == 1 && [regexp {nfet channels under lvtn} $r]} "not caught (status $st): $r"
}
