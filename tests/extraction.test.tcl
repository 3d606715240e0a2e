# The extraction with parasitic R and C (gen/build.tcl, reports/extraction.md):
# the flow's view is the R and C one, every net of it is one piece, a net
# broken open is refused, and the bench options of the more-points runs
# refuse bad values.

namespace eval ex {}
source $root/gen/pexcheck.tcl

test extraction_flow_view_is_rc_and_every_net_joined {
    foreach c [cells::names] {
        set rc $build/pexrc/$c.spice
        t::assert {[file exists $rc]} "no $rc (run make cells)"
        t::assert {[pexcheck::canon $build/pex/$c.spice] eq [pexcheck::canon $rc]} "$build/pex/$c.spice is not the R and C extraction"
        t::assert {[regexp -line {^R\d+ } [t::read $rc]]} "$rc holds no resistor"
        set why [pexcheck::check $rc $c]
        t::assert {$why eq ""} $why
    }
}

# planted faults: the port Y of inv_1 loses its resistors (pex_port_open,
# what `extresist threshold` did to VPWR of lsdcvs_2), and an internal net
# of buf_1 is cut in two (pex_net_cut)
test extraction_open_net_is_refused {
    set d [t::scratch ex_open]
    set c trimsizer__inv_1
    fault::plant pex_port_open $d/$c.spice -in $build/pexrc/$c.spice
    set why [pexcheck::check $d/$c.spice $c]
    t::assert {[regexp "$d/$c.spice: cell $c: .*port Y is joined to none" $why]} "open port Y not refused: '$why'"

    set c trimsizer__buf_1
    fault::plant pex_net_cut $d/$c.spice -in $build/pexrc/$c.spice
    # the net the fault cut: the one resistor fewer
    set s [t::read $build/pexrc/$c.spice]
    set s2 [t::read $d/$c.spice]
    set gone {}
    foreach l [split $s \n] { if {[string first "$l\n" "$s2\n"] < 0 && [regexp {^R\S* (a_\d+_\d+)\.} $l -> net]} { lappend gone $net } }
    t::assert {[llength $gone] == 1} "the fault removed [llength $gone] resistors of internal nets: $gone"
    set why [pexcheck::check $d/$c.spice $c]
    t::assert {[regexp "net [lindex $gone 0] is in 2 pieces" $why]} "cut net [lindex $gone 0] not refused: '$why'"
}

test postlayout_refuses_bad_slew_and_loads {
    set out [t::sh -status st tclsh $root/sim/postlayout.tcl row tt -slew 0]
    t::assert {$st != 0 && [regexp {\-slew '0' is not a slew} $out]} "slew 0 accepted: $out"
    set out [t::sh -status st tclsh $root/sim/postlayout.tcl row tt -loads {10 fox}]
    t::assert {$st != 0 && [regexp {'fox' is neither} $out]} "load fox accepted: $out"
}

# the more-points runs hold every row cell at 10 fF, FO4 and FO16, with FO4
# four times the cell's input capacitance
test more_points_loads_are_fanouts_of_own_input {
    source $build/sim/rowcells.tt.tcl
    set base $res
    foreach s {s70 s300} {
        source $build/sim/$s/rowcells.tt.tcl
        foreach c [cells::names row] {
            set cin [dict get $base $c 10 cin]
            foreach {k n} {fo4 4 fo16 16} {
                set l [dict get $res $c $k load_fF]
                t::assert {abs($l - $n * $cin * 1e15) < 0.01} "$s $c $k: load $l fF is not $n x [expr {$cin * 1e15}] fF"
                t::assert {[dict get $res $c $k tpd_rise] ne ""} "$s $c $k: no delay"
            }
        }
    }
}
