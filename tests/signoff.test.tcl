# The sign-off record (reports/signoff.md, make signoff) and its gate
# (checks/signoff.tcl check): every landing recomputes each cell's digest
# from its own build and fails where one differs from the record.  Damaged
# copies of the record: one cell's digest changed, a cell missing, a
# garbled row or verdict, a report cut short, an empty one, none at all, an
# output's digest changed; a changed netlist and a changed bench: each must
# fail, naming what changed.

source $root/char/corners.tcl
source $root/char/libcheck.tcl
source $root/checks/signoff.tcl

namespace eval so_t {}

# run the gate on a report; {status output}
proc so_t::gate {report} {
    set out [t::sh -status st tclsh $::root/checks/signoff.tcl check $report]
    return [list $st $out]
}
proc so_t::write {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}

test signoff_digests_of_this_build_equal_the_committed_record {
    lassign [so_t::gate $root/reports/signoff.md] st out
    t::assert {$st == 0} "reports/signoff.md is stale (rerun make signoff and commit what it writes):\n[string range $out 0 3000]"
    # it looked at every cell
    set rep [signoff::parse $root/reports/signoff.md]
    t::assert {[lsort [dict keys [dict get $rep cells]]] eq [lsort [cells::names]]} "the record's cells are not gen/cells.tcl's"
}

test signoff_record_holds_every_cell_at_every_corner_outside_ci {
    set rep [signoff::parse $root/reports/signoff.md]
    set f [dict get $rep function]
    t::assert {[dict get $f corners] eq [corners::checks_in signoff]} "function columns {[dict get $f corners]}, the table's corners outside CI {[corners::checks_in signoff]}"
    foreach k [corners::checks_in signoff] {
        foreach c [cells::names] {
            set held [expr {[lsearch -exact [corners::checks_in signoff [cells::get $c kind]] $k] >= 0 && [corners::checks_cell $k $c]}]
            set v [dict get $f verdicts "$c $k"]
            t::assert {($v ne "-") == $held} "$c at $k: '$v', checked there: $held"
        }
    }
    set l [dict get $rep libcheck]
    t::assert {[dict get $l corners] eq [corners::extra]} "Liberty columns {[dict get $l corners]}, the Liberty corners outside CI {[corners::extra]}"
    foreach k [corners::extra] {
        foreach c [cells::names] {
            set v [dict get $l worst "$c $k"]
            t::assert {($v ne "-") == [corners::holds $k $c]} "$c at $k: Liberty re-simulation '$v', held [corners::holds $k $c]"
            if {$v ne "-"} { t::assert {$v <= 100 * $libcheck::tol} "$c at $k: the Liberty is $v % off its re-simulation" }
        }
    }
    foreach c [cells::names ls] {
        foreach k {tt ss} { t::assert {[dict exists $rep drive "$c $k"]} "no input drive of $c at $k" }
    }
}
# a copy of the committed record with a planted fault (tests/faults/
# signoff_record.tcl); the gate's {status output}
proc so_t::damaged {name} {
    set d [t::scratch signoff_$name]
    fault::plant $name $d/signoff.md -in $::root/reports/signoff.md
    return [so_t::gate $d/signoff.md]
}

test signoff_gate_fails_on_one_changed_digest {
    set c trimsizer__buf_4
    lassign [so_t::damaged signoff_digest] st out
    t::assert {$st != 0} "a record with $c's netlist digest changed passed:\n$out"
    set lines [regexp -all -inline -line {^FAIL signoff: .*$} $out]
    t::assert {[llength $lines] == 1 && [string match "*$c: digest differs: pex (*" [lindex $lines 0]]} "not one failure naming $c and its pex netlist:\n$out"
}

test signoff_gate_fails_on_a_cell_missing_from_the_record {
    set c trimsizer__lsdcvs_2
    lassign [so_t::damaged signoff_missing] st out
    t::assert {$st != 0} "a record without $c passed:\n$out"
    t::assert {[regexp -line "^FAIL signoff: $c: not in the report$" $out]} "the missing $c was not named:\n$out"
}

test signoff_gate_fails_on_a_garbled_or_cut_record {
    # a digest row with a column lost
    lassign [so_t::damaged signoff_garbled] st out
    t::assert {$st != 0 && [string match "*Cells: unparsed row*" $out]} "a garbled digest row passed or was not named:\n$out"
    # cut after the digests: the verdicts are gone
    lassign [so_t::damaged signoff_cut] st out
    t::assert {$st != 0 && [string match "*no section '## Function check'*" $out]} "a record cut short passed:\n$out"
    # a verdict that is neither PASS, FAIL nor -
    lassign [so_t::damaged signoff_verdict] st out
    t::assert {$st != 0 && [string match "*trimsizer__inv_2 at *unparsed 'pass'*" $out]} "a garbled verdict passed:\n$out"
}

test signoff_gate_fails_on_an_empty_or_absent_record {
    set d [t::scratch signoff_none]
    so_t::write $d/empty.md ""
    lassign [so_t::gate $d/empty.md] st out
    t::assert {$st != 0 && [string match "*is empty*" $out]} "an empty record passed:\n$out"
    lassign [so_t::gate $d/none.md] st out
    t::assert {$st != 0 && [string match "*missing*" $out]} "no record at all passed:\n$out"
}

# a changed input shared by every cell (a bench script) names every cell
# and the script; a changed netlist in the build names its cell
test signoff_gate_names_what_changed_in_the_build {
    set d [t::scratch signoff_build]
    foreach sub {pex pexc kitls/pex} {
        file mkdir $d/build/$sub
        foreach f [glob -nocomplain $::build/$sub/*.spice] { file copy $f $d/build/$sub/ }
    }
    set c trimsizer__clkinv_4
    fault::plant netlist_line_added $d/build/pex/$c.spice -in $::build/pex/$c.spice
    set out [t::sh -status st env TS_BUILD=$d/build tclsh $::root/checks/signoff.tcl check $::root/reports/signoff.md]
    set lines [regexp -all -inline -line {^FAIL signoff: .*$} $out]
    t::assert {$st != 0 && [llength $lines] == 1 && [string match "*$c: digest differs: pex (*" [lindex $lines 0]]} "a changed netlist of $c was not named alone:\n$out"
    # a bench script changed: a copy of the record whose input digest differs
    lassign [so_t::damaged signoff_input] st out
    set lines [regexp -all -inline -line {^FAIL signoff: .*$} $out]
    t::assert {$st != 0 && [llength $lines] == [llength [cells::names]]} "a changed bench did not fail every cell:\n$out"
    t::assert {[string match "*sim/bench.tcl (0000000000000000 -> *" [lindex $lines 0]]} "the changed bench was not named:\n[lindex $lines 0]"
}

# a committed file the run wrote, edited after it: the gate names it
test signoff_gate_fails_on_an_output_edited_after_the_run {
    set k ss_100C_1v60
    t::assert {$k in [corners::extra]} "$k is no Liberty corner outside CI: tests/faults/list.tcl signoff_output names a file make signoff does not write"
    lassign [so_t::damaged signoff_output] st out
    t::assert {$st != 0 && [regexp -line "^FAIL signoff: lib/trimsizer__$k.lib: differs from the file make signoff wrote" $out]} "an edited lib/trimsizer__$k.lib was not named:\n$out"
}
