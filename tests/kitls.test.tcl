# Peer measurement of the kit level shifter (sim/kitls.tcl): the kit cell
# sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_{1,2,4}, from its netlist and
# from a Magic extraction of its GDS, gives full swing (within 5% of 1.8 V)
# and finite rise/fall delays at tt and ss from a 1.26 V input.

namespace eval kitls_t { variable res "" }

# the results of sim/kitls.tcl as the flow's `make sim` left them (the
# bench is not run a second time), else run it once into a scratch build
proc kitls_t::results {} {
    variable res
    if {$res ne ""} { return $res }
    set p $::build/kitls/results.tcl
    if {![file exists $p] || ![file exists $::build/kitls/kitls.ok]} {
        set d [t::scratch kitls]
        set ::env(TS_BUILD) $d
        set out [t::sh -status st tclsh sim/kitls.tcl tt ss]
        unset ::env(TS_BUILD)
        set p $d/kitls/results.tcl
        t::assert {[file exists $p]} "sim/kitls.tcl wrote no results (status $st):\n[string range $out end-1500 end]"
    }
    set res [apply {{p} { source $p; return $res }} $p]
    return $res
}

proc kitls_t::check {src} {
    set r [results]
    t::assert {[dict exists $r $src]} "no results for source $src"
    set n 0
    foreach d {1 2 4} {
        set cell sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d
        foreach corner {tt ss} {
            foreach L {5 10} {
                t::assert {[dict exists $r $src $cell $corner $L]} "$src $cell $corner ${L}fF: missing"
                set g [dict get $r $src $cell $corner $L]
                foreach m {tpd_rise tpd_fall} {
                    set v [dict get $g $m]
                    t::assert {[string is double -strict $v] && $v > 0 && $v < 2e-9} \
                        "$src $cell $corner ${L}fF: $m '$v' not a finite delay"
                }
                foreach m {hi vmax} {
                    set v [dict get $g $m]
                    t::assert {[string is double -strict $v] && $v >= 0.95 * 1.8} "$src $cell $corner ${L}fF: $m $v below 95% of 1.8 V"
                }
                foreach m {lo vmin} {
                    set v [dict get $g $m]
                    t::assert {[string is double -strict $v] && $v <= 0.05 * 1.8} "$src $cell $corner ${L}fF: $m $v above 5% of 1.8 V"
                }
                incr n
            }
        }
    }
    t::assert {$n == 12} "checked $n cases, expected 12"
}

test kitls_netlist_full_swing   { kitls_t::check kit_netlist }
test kitls_extracted_full_swing { kitls_t::check kit_extracted }
