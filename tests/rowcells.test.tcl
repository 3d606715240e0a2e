# Milestone 1: every row cell is clean in both DRC tools between taps and
# abutted, LVS-clean, works after extraction at tt and ss; bad input is
# refused; every damaged copy is caught.

namespace eval rc {}

# lines "<name> <count>" of a Magic DRC summary
proc rc::magic_counts {path} {
    set d [dict create]
    foreach line [split [t::read $path] "\n"] {
        if {[regexp {^(\S+) (\d+)$} $line -> k n]} { dict set d $k $n }
    }
    return $d
}

test drc_magic_full_every_cell_between_taps_and_in_array {
    set d [rc::magic_counts $build/drc/magic.txt]
    foreach c [cells::names] {
        t::assert {[dict exists $d tb_$c]} "no Magic DRC result for tb_$c"
        t::assert {[dict get $d tb_$c] == 0} "tb_$c: [dict get $d tb_$c] Magic drc(full) errors"
    }
    t::assert {[dict exists $d array]} "no Magic DRC result for the abutment array"
    t::assert {[dict get $d array] == 0} "array: [dict get $d array] Magic drc(full) errors"
}

test drc_klayout_deck_zero_with_rule_groups_on {
    set s [t::read $build/drc/klayout.txt]
    t::assert {[regexp {total 0\n} $s]} "KLayout deck reports violations:\n$s"
    regexp {categories (\d+)} $s -> n
    t::assert {$n >= 50} "the KLayout run checked only $n rules"
    # the arrangement GDS holds every cell
    set log [t::read $build/drc/klayout.log]
    t::assert {[regexp {FEOL section} $log] && [regexp {BEOL section} $log]} "the KLayout log shows no FEOL/BEOL section"
}

test lvs_every_cell_matches_its_cdl {
    set s [t::read $build/lvs_out/summary.txt]
    foreach c [cells::names] {
        t::assert {[regexp "(?n)^$c PASS$" $s]} "LVS of $c did not pass:\n$s"
    }
}

test lvs_catches_a_width_mismatch {
    # same layout, schematic widths from a sizing whose wn1 is 0.2 um wider
    # (the fault lvs_width, a patch to a copy of the tree): property error
    set d [t::scratch lvs_width]
    set c trimsizer__inv_2
    set tree [fault::plant lvs_width $d/tree]
    set e [list TS_CELLS=$c TS_SIZING=$tree/sizing TS_OUT=$d/out]
    t::sh env {*}$e netgen -batch source checks/lvs.tcl
    t::sh -status st env {*}$e tclsh checks/lvsjudge.tcl
    t::assert {$st == 1} "the LVS stage passed a 0.2 um width mismatch"
    set r [t::read $d/out/summary.txt]
    t::assert {[regexp "$c FAIL .*property errors" $r]} "a 0.2 um width mismatch was not caught: $r"
}

test cdl_placeholder_outside_the_parameter_table_is_refused {
    # a CDL asking for a width the topology does not declare (its table,
    # gen/stage.tcl; the fault cdl_unknown_width) is refused by the filler,
    # naming file, cell and name
    set d [t::scratch cdl_table]
    set c trimsizer__inv_1
    set tree [fault::plant cdl_unknown_width $d/tree]
    set f [open $d/fill.tcl w]
    puts $f "source $root/tech/template.tcl; source $root/gen/cells.tcl; source $root/checks/lvslib.tcl"
    puts $f [list lvslib::fill_cdl $tree/cdl/$c.cdl $d/out.cdl {wn1 0.64 wp1 1 nf1 1} $c]
    close $f
    set code [catch {exec tclsh $d/fill.tcl 2>@1} out]
    t::assert {$code} "the filler took {wq1}"
    t::assert {[regexp "$tree/cdl/$c.cdl: cell $c: the CDL asks for 'wq1', which is no width, length or flavour of topology chain" $out]} "message: $out"
    t::assert {![file exists $d/out.cdl]} "a filled CDL was written"
}

test sim_function_and_swing_tt_ss {
    set s [t::read $build/sim/rowcells.check.txt]
    foreach c [cells::names row] {
        foreach corner {tt ss} {
            t::assert {[regexp "(?n)^$c $corner PASS$" $s]} "$c at $corner: [lindex [regexp -inline "(?n)^$c $corner .*$" $s] 0]"
        }
    }
}

# ---- bad input: the generator refuses it, names file/cell/value, writes nothing
proc rc::refuse {case cell pattern} {
    set d [t::scratch refuse_$case]
    file mkdir $d/sizing
    file copy $::root/tests/cases/bad_sizing/$case.tcl $d/sizing/$cell.tcl
    set ::env(TS_BUILD) $d/build; set ::env(TS_SIZING) $d/sizing; set ::env(TS_CELLS) $cell
    set out [t::sh -status st {*}$t::magic $::root/gen/build.tcl < /dev/null]
    unset ::env(TS_BUILD) ::env(TS_SIZING) ::env(TS_CELLS)
    t::assert {$st != 0} "$case: the generator accepted it"
    t::assert {[regexp -- $pattern $out]} "$case: message does not say '$pattern':\n[string range $out end-600 end]"
    t::assert {[regexp "$d/sizing/$cell.tcl: cell $cell" $out]} "$case: message does not name the file and cell"
    t::assert {![llength [glob -nocomplain $d/build/gds/*]]} "$case: a GDS was written for refused input"
}
test refuse_width_below_device_minimum {
    rc::refuse below_min trimsizer__inv_1 {'wn1' = 0.38 .*below the sky130_fd_pr__nfet_01v8_lvt minimum 0.42}
}
test refuse_width_off_grid {
    rc::refuse off_grid trimsizer__inv_1 {'wn1' = 0.643 is off the 0.005 um manufacturing grid}
}
test refuse_fingers_that_do_not_fit_the_row {
    rc::refuse fingers trimsizer__inv_4 {'wp1' = 4.0 over nf1 = 2 .*more than the row holds}
}
test refuse_finger_split_below_minimum {
    rc::refuse finger_split trimsizer__inv_4 {'wn1' = 1.3 over nf1 = 4 .*below}
}
test refuse_missing_parameter {
    rc::refuse missing trimsizer__buf_1 {missing parameter 'wp2'}
}
test refuse_parameter_the_topology_does_not_declare {
    rc::refuse unknown trimsizer__inv_1 {unknown parameter 'wpp1' \(the topology's parameters: nf1, nfn1, wn1, wp1, st1\)}
}
test refuse_switch_that_is_not_0_or_1 {
    rc::refuse switch trimsizer__inv_4 {'st1' = 2 is not a switch \(0 or 1\)}
}
test refuse_device_flavour_the_template_does_not_have {
    rc::refuse flavour trimsizer__lsdcvs_1 {'fp3' = 'pfet_01v8_xvt' is no pfet flavour \(tech/template.tcl: pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt\)}
}
test refuse_lvt_pfet_below_its_shortest_gate {
    rc::refuse flavour_length trimsizer__lsdcvs_1 {'fp4' = pfet_01v8_lvt needs a gate length of at least 0.35 um .*'lp4' = 0.15}
}
test refuse_hvt_pfet_at_the_size_its_model_leaks {
    rc::refuse flavour_avoid trimsizer__lsdcvs_1 {'fp3' = pfet_01v8_hvt at 0.42 um per finger and L 0.5 um: a size to avoid}
}
test refuse_unknown_corner {
    set out [t::sh -status st tclsh sim/postlayout.tcl row zz]
    t::assert {$st != 0} "corner zz was accepted"
    t::assert {[regexp {no corner 'zz'} $out]} "message: $out"
}

# ---- planted faults (tests/faults/list.tcl): each is caught by the check
# that should catch it
# a fault planted into a copy of one built cell: the copy's folder
proc rc::damage {cell name} {
    set d [t::scratch damage_$name]
    t::assert {[lindex [dict get [fault::row $name] args] 0] eq $cell} "tests/faults/list.tcl: $name is not planted into $cell"
    return [fault::plant $name $d/copy]
}
# LVS of the copy's extraction (checks/lvs.tcl, then the judge
# checks/lvsjudge.tcl): its summary
proc rc::damage_lvs {cell d} {
    set e [list TS_CELLS=$cell TS_LAYOUT=$d/lvs TS_OUT=$d/lvs_out]
    t::sh env {*}$e netgen -batch source $::root/checks/lvs.tcl
    t::sh -status st env {*}$e tclsh $::root/checks/lvsjudge.tcl
    return [t::read $d/lvs_out/summary.txt]
}
# both DRC tools on the copy: the cell between taps and in the abutment
# array (checks/arrange.tcl), {magic klayout} counts
proc rc::damage_drc {cell d} {
    set ::env(TS_CELLS) $cell; set ::env(TS_MAGDIR) $d; set ::env(TS_OUT) $d/drc
    t::sh {*}$t::magic $::root/checks/arrange.tcl < /dev/null
    unset ::env(TS_CELLS) ::env(TS_MAGDIR) ::env(TS_OUT)
    set m [dict get [rc::magic_counts $d/drc/magic.txt] total]
    set kl $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    t::sh sh -c "cd $d/drc && klayout -b -r $kl -rd input=arrangements.gds -rd top_cell=arrangements -rd report=kl.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > kl.log 2>&1"
    t::sh -status st tclsh $::root/checks/lyrdb.tcl $d/drc/kl.lyrdb $d/drc/kl.txt
    regexp {total (\d+)} [t::read $d/drc/kl.txt] -> k
    return [list $m $k]
}
test damage_li_spacing_caught_by_both_drc_tools {
    set d [rc::damage trimsizer__buf_1 li_space]
    lassign [rc::damage_drc trimsizer__buf_1 $d] m k
    t::assert {$m > 0} "Magic drc(full) missed an li1 spacing cut below li.3"
    t::assert {$k > 0} "the KLayout deck missed an li1 spacing cut below li.3"
}
test damage_poly_spacing_caught_by_both_drc_tools {
    set d [rc::damage trimsizer__buf_4 poly_space]
    lassign [rc::damage_drc trimsizer__buf_4 $d] m k
    t::assert {$m > 0} "Magic drc(full) missed a poly spacing cut below poly.2"
    t::assert {$k > 0} "the KLayout deck missed a poly spacing cut below poly.2"
}
test damage_only_contact_of_a_node_caught_by_lvs {
    set d [rc::damage trimsizer__buf_1 contact]
    set s [rc::damage_lvs trimsizer__buf_1 $d]
    t::assert {[regexp {FAIL} $s]} "LVS passed a cell whose stage-2 gate contact was removed"
}
test damage_swapped_input_output_labels_caught_by_lvs {
    set d [rc::damage trimsizer__inv_1 swap_pins]
    set s [rc::damage_lvs trimsizer__inv_1 $d]
    t::assert {[regexp {FAIL} $s]} "LVS passed an inverter with A and Y swapped"
}
test damage_inner_node_cut_caught_by_lvs {
    set d [rc::damage trimsizer__buf_2 cut_inner]
    set s [rc::damage_lvs trimsizer__buf_2 $d]
    t::assert {[regexp {FAIL} $s]} "LVS passed a buffer with its inner node cut"
}
