# Milestone 3 checks on the up-converters beyond those every cell gets
# (DRC between taps and abutted next to row cells, LVS: tests/rowcells):
# post-layout function and full swing from a 1.26 V input at tt and ss (every
# corner: tests/corners.test.tcl); the must-fail cases.

test ls_function_and_full_swing_from_vddl {
    set s [t::read $build/sim/lscells.check.txt]
    foreach c [cells::names ls] {
        foreach corner {tt ss} {
            t::assert {[regexp "(?n)^$c $corner PASS$" $s]} "$c at $corner: [lindex [regexp -inline "(?n)^$c $corner .*$" $s] 0]"
        }
    }
}

test ls_converters_sit_in_the_abutment_array_next_to_row_cells {
    # the array holds every cell, row cells and converters side by side
    set log [t::read $build/drc/arrange.log]
    t::assert {[regexp {magic drc\(full\) array: 0} $log]} "the abutment array is not clean"
    foreach c [cells::names ls] {
        t::assert {[regexp "magic drc\\(full\\) tb_$c: 0" $log]} "$c between taps is not clean"
    }
}

test damage_keeper_intermediate_contact_caught {
    set d [rc::damage trimsizer__lskeep_1 keeper_contact]
    set s [rc::damage_lvs trimsizer__lskeep_1 $d]
    t::assert {[regexp {FAIL} $s]} "LVS passed the keeper converter with the contact on m removed"
}

test damage_dcvs_inputs_swapped_caught_by_lvs_and_simulation {
    set c trimsizer__lsdcvs_1
    set d [rc::damage $c dcvs_swap]
    set s [rc::damage_lvs $c $d]
    t::assert {[regexp {FAIL} $s]} "LVS passed the DCVS with in and inb swapped"
    set env(TS_PEX) $d/pex; set env(TS_OUT) $d/sim; set env(TS_CELLS) $c
    set out [t::sh -status st tclsh sim/postlayout.tcl ls tt]
    unset env(TS_PEX) env(TS_OUT) env(TS_CELLS)
    t::assert {$st != 0} "the post-layout bench passed the DCVS with in and inb swapped"
    t::assert {[regexp "$c tt FAIL .*model says" [t::read $d/sim/lscells.check.txt]]} "the failure is not the function check"
}

test damage_mirror_diode_cut_caught_by_lvs {
    # the current-mirror converter with its diode connection cut (MP2's
    # gate no longer on its drain, gen/lsmirror.tcl damage): LVS must fail
    set c trimsizer__lsmirror_1
    set d [rc::damage $c mirror_diode]
    set s [rc::damage_lvs $c $d]
    t::assert {[regexp "(?n)^$c FAIL" $s]} "LVS passed the mirror converter with its diode connection cut: $s"
}
