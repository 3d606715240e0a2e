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

test damage_nres_resistor_gate_cut_caught_by_lvs {
    # MR3's only gate contact removed (gen/lsnres.tcl, nres_cut): its gate
    # floats.  LVS must see it; the post-layout bench does not (measured:
    # the cell still converts at tt, ss -40 C and at 0.8 V, nq reaching nqh
    # through the bleeder MB3 alone), so no simulation is asserted.
    set c trimsizer__lsnres_1
    set d [rc::damage $c nres_cut]
    t::assert {[file exists $d/lvs/$c.spice]} "the damaged copy was not extracted"
    set s [rc::damage_lvs $c $d]
    t::assert {[regexp "$c FAIL no unique match" $s]} "LVS passed the nfet-resistor converter with MR3's gate contact removed: $s"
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

# The diode-limited DCVS (gen/lsdiode.tcl) with MD3's gate-to-drain tie cut
# (its li1 removed between the gate contact and the drain column, the rest
# DRC clean): MD3's gate is a net of its own, which LVS must name.  The
# bench does not catch it: on the extraction the floating gate sits low, MD3
# conducts as a plain pfet and the cell still converts (measured at tt, and
# at tt and ss -40 C with VDDL 0.8 V), so the check is LVS alone.
test damage_diode_tie_cut_caught_by_lvs {
    set c trimsizer__lsdiode_1
    set d [rc::damage $c diode_cut]
    set s [rc::damage_lvs $c $d]
    t::assert {[regexp "(?n)^$c FAIL" $s]} "LVS passed the diode-limited DCVS with MD3's gate-to-drain tie cut: $s"
    # the damage is the one intended: one gate net of the pfets on VPWR is
    # no device's source or drain (intact, each is: m3, m4 and q)
    set gates {}
    set sd {}
    foreach line [split [t::read $d/lvs/$c.spice] "\n"] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ (\S+)} $line -> dn g sn model]} continue
        lappend sd $dn $sn
        if {[string match *pfet* $model] && "VPWR" in [list $dn $sn] && $g ni $gates} { lappend gates $g }
    }
    set floating {}
    foreach g $gates { if {$g ni $sd} { lappend floating $g } }
    t::assert {[llength $floating] == 1} "expected one VPWR pfet gate on no source or drain, found: $floating"
}

test damage_mirror_diode_cut_caught_by_lvs {
    # the current-mirror converter with its diode connection cut (MP2's
    # gate no longer on its drain, gen/lsmirror.tcl damage): LVS must fail
    set c trimsizer__lsmirror_1
    set d [rc::damage $c mirror_diode]
    set s [rc::damage_lvs $c $d]
    t::assert {[regexp "(?n)^$c FAIL" $s]} "LVS passed the mirror converter with its diode connection cut: $s"
}
