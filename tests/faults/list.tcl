# The fixed list of planted faults: every deliberate test bug of the
# project, each with the check that must catch it and the test that plants
# it (tests/faults/plant.tcl, fault::plant) and asserts the catch.  CI runs
# every row on every landing; nothing here is chosen by the commit, by
# chance or by a count.  README's section "Planted faults" is written from
# this table (tclsh tests/faults/readme.tcl).
#
# A row: name {file F args A into I check C test T}
#   file   the fault, in tests/faults/ (.patch, .mag.tcl, .tcl, .rb)
#   args   what the fault is given (a cell, a pin, a case; plant.tcl)
#   into   what the fault is planted into (always a copy)
#   check  the check that must catch it
#   test   the test (tests/*.test.tcl) that plants it and asserts the catch
# A fault that a check misses is never dropped from this list: its test
# fails.

set fault::rows {
    li_space {
        file li_space.mag.tcl  args trimsizer__buf_1
        into "the layout of trimsizer__buf_1 (li1 spacing li.3 minus 0.05 um)"
        check "Magic drc(full) and the kit's KLayout deck (checks/arrange.tcl)"
        test damage_li_spacing_caught_by_both_drc_tools
    }
    poly_space {
        file poly_space.mag.tcl  args trimsizer__buf_4
        into "the layout of trimsizer__buf_4 (poly spacing poly.2 minus 0.06 um)"
        check "Magic drc(full) and the kit's KLayout deck (checks/arrange.tcl)"
        test damage_poly_spacing_caught_by_both_drc_tools
    }
    contact {
        file contact.mag.tcl  args trimsizer__buf_1
        into "the layout of trimsizer__buf_1 (the last stage's only gate contact)"
        check "LVS (checks/lvs.tcl)"
        test damage_only_contact_of_a_node_caught_by_lvs
    }
    swap_pins {
        file swap_pins.mag.tcl  args trimsizer__inv_1
        into "the layout of trimsizer__inv_1 (A and Y labels exchanged)"
        check "LVS (checks/lvs.tcl)"
        test damage_swapped_input_output_labels_caught_by_lvs
    }
    cut_inner {
        file cut_inner.mag.tcl  args trimsizer__buf_2
        into "the layout of trimsizer__buf_2 (stage 1 to stage 2 cut)"
        check "LVS (checks/lvs.tcl)"
        test damage_inner_node_cut_caught_by_lvs
    }
    keeper_contact {
        file keeper_contact.mag.tcl  args trimsizer__lskeep_1
        into "the layout of trimsizer__lskeep_1 (node m's contact)"
        check "LVS (checks/lvs.tcl)"
        test damage_keeper_intermediate_contact_caught
    }
    nres_cut {
        file nres_cut.mag.tcl  args trimsizer__lsnres_1
        into "the layout of trimsizer__lsnres_1 (MR3's gate contact)"
        check "LVS (checks/lvs.tcl); the bench does not catch it"
        test damage_nres_resistor_gate_cut_caught_by_lvs
    }
    dcvs_swap {
        file dcvs_swap.mag.tcl  args trimsizer__lsdcvs_1
        into "the layout of trimsizer__lsdcvs_1 (in and inb exchanged)"
        check "LVS (checks/lvs.tcl) and the post-layout bench (sim/postlayout.tcl)"
        test damage_dcvs_inputs_swapped_caught_by_lvs_and_simulation
    }
    diode_cut {
        file diode_cut.mag.tcl  args trimsizer__lsdiode_1
        into "the layout of trimsizer__lsdiode_1 (MD3's gate-to-drain tie)"
        check "LVS (checks/lvs.tcl); the bench does not catch it"
        test damage_diode_tie_cut_caught_by_lvs
    }
    mirror_diode {
        file mirror_diode.mag.tcl  args trimsizer__lsmirror_1
        into "the layout of trimsizer__lsmirror_1 (MP2's diode connection)"
        check "LVS (checks/lvs.tcl)"
        test damage_mirror_diode_cut_caught_by_lvs
    }
    lvtn_whole {
        file lvtn_whole.mag.tcl  args trimsizer__lsdcvs_2
        into "the layout of trimsizer__lsdcvs_2 as tests/cases/flavours sizes it (lvtn band whole)"
        check "the Vt implant check (checks/vt.tcl)"
        test vt_implant_over_a_standard_nfet_is_caught
    }
    lvs_width {
        file lvs_width.patch  args {}
        into "sizing/trimsizer__inv_2.tcl (wn1 +0.2 um; layout as built)"
        check "LVS (checks/lvs.tcl: property errors)"
        test lvs_catches_a_width_mismatch
    }
    lvs_ports_row_signal {
        file cdl_ports_swap.tcl  args {trimsizer__inv_2 A Y}
        into "a copy of cdl/trimsizer__inv_2.cdl (.SUBCKT line: Y before A)"
        check "LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it"
        test lvs_fails_ports_swapped_row_signal
    }
    lvs_ports_row_supply {
        file cdl_ports_swap.tcl  args {trimsizer__inv_2 VPWR VPB}
        into "a copy of cdl/trimsizer__inv_2.cdl (.SUBCKT line: VPB and VPWR exchanged)"
        check "LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it"
        test lvs_fails_ports_swapped_row_supply
    }
    lvs_ports_ls_signal {
        file cdl_ports_swap.tcl  args {trimsizer__lsdcvs_1 A X}
        into "a copy of cdl/trimsizer__lsdcvs_1.cdl (.SUBCKT line: X before A)"
        check "LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it"
        test lvs_fails_ports_swapped_ls_signal
    }
    lvs_ports_ls_supply {
        file cdl_ports_swap.tcl  args {trimsizer__lsdcvs_1 VDDL VPWR}
        into "a copy of cdl/trimsizer__lsdcvs_1.cdl (.SUBCKT line: VDDL and VPWR exchanged)"
        check "LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it"
        test lvs_fails_ports_swapped_ls_supply
    }
    lvs_w_wide {
        file cdl_device.tcl  args {trimsizer__inv_2 XMN W 1.285}
        into "a copy of cdl/trimsizer__inv_2.cdl (XMN W 1.285 um, built 1.27: +1.2 %, past the kit's 1 %)"
        check "LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it"
        test lvs_fails_width_just_past_tolerance_wider
    }
    lvs_w_narrow {
        file cdl_device.tcl  args {trimsizer__inv_2 XMN W 1.255}
        into "a copy of cdl/trimsizer__inv_2.cdl (XMN W 1.255 um, built 1.27: -1.2 %)"
        check "LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it"
        test lvs_fails_width_just_past_tolerance_narrower
    }
    lvs_l_long {
        file cdl_device.tcl  args {trimsizer__lsdcvs_1 XMNI L 0.152}
        into "a copy of cdl/trimsizer__lsdcvs_1.cdl (XMNI L 0.152 um, built 0.15: +1.3 %)"
        check "LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it"
        test lvs_fails_length_just_past_tolerance_longer
    }
    lvs_l_short {
        file cdl_device.tcl  args {trimsizer__lsdcvs_1 XMNI L 0.148}
        into "a copy of cdl/trimsizer__lsdcvs_1.cdl (XMNI L 0.148 um, built 0.15: -1.3 %)"
        check "LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it"
        test lvs_fails_length_just_past_tolerance_shorter
    }
    lvs_report_cut {
        file lvs_report_cut.tcl  args {}
        into "a copy of netgen's LVS report of trimsizer__inv_2 (its second half gone)"
        check "the LVS verdict (checks/lvsjudge.tcl: cut short)"
        test lvs_fails_on_a_report_cut_short
    }
    lvs_report_garbled {
        file lvs_report_garbled.tcl  args {}
        into "a copy of netgen's LVS report of trimsizer__inv_2 (its middle third XORed with 0x5a)"
        check "the LVS verdict (checks/lvsjudge.tcl: unparsed lines)"
        test lvs_fails_on_a_garbled_report
    }
    block_ports_swap {
        file cdl_ports_swap.tcl  args {trimsizer__buf_4 A X}
        into "a copy of cdl/trimsizer__buf_4.cdl that the block's LVS reads (.SUBCKT line: X before A)"
        check "the block's LVS (block/lvs.tcl: port order); netgen's report passes it"
        test block_lvs_catches_ports_swapped_in_a_schematic
    }
    cdl_unknown_width {
        file cdl_unknown_width.patch  args {}
        into "cdl/trimsizer__inv_1.cdl (a width the topology lacks)"
        check "the CDL filler (checks/lvslib.tcl)"
        test cdl_placeholder_outside_the_parameter_table_is_refused
    }
    sizing_below_min {
        file sizing_below_min.patch  args {}
        into "sizing/trimsizer__inv_1.tcl (wn1 0.4, below 0.42 um)"
        check "the generator's check (gen/build.tcl)"
        test loop_result_edited_below_minimum_is_refused
    }
    template_nwell_y1 {
        file template_nwell_y1.patch  args {}
        into "tech/template.tcl (nwell_y1 1.66 to 1.70 um)"
        check "the platform check (tech/platform.tcl)"
        test platform_mismatch_named
    }
    pex_port_open {
        file pex_port_open.tcl  args Y
        into "the R+C extraction of trimsizer__inv_1 (port Y's resistors)"
        check "the extraction check (gen/pexcheck.tcl)"
        test extraction_open_net_is_refused
    }
    pex_net_cut {
        file pex_net_cut.tcl  args {}
        into "the R+C extraction of trimsizer__buf_1 (an internal net cut)"
        check "the extraction check (gen/pexcheck.tcl)"
        test extraction_open_net_is_refused
    }
    kit_copy {
        file kit_copy.rb  args {}
        into "sky130hs cells written to a scratch folder under names of ours"
        check "the copy check (checks/xor.tcl)"
        test xor-positive-control
    }
    lef_no_gatearea {
        file lef_no_gatearea.tcl  args trimsizer__buf_2
        into "lib/trimsizer.lef (an ANTENNAGATEAREA of trimsizer__buf_2)"
        check "the LEF antenna figures against the extraction (tests/antenna.test.tcl)"
        test views_lef_antenna_gatearea_removed_is_caught
    }
    lef_pin_moved {
        file lef_pin_moved.tcl  args {trimsizer__buf_2 A}
        into "lib/trimsizer.lef (a rectangle of trimsizer__buf_2 A moved 1 um)"
        check "the LEF pin check (char/lefcheck.tcl)"
        test views_lef_pin_moved_off_its_shape_is_caught
    }
    lib_no_arc_sta {
        file lib_no_arc.tcl  args trimsizer__buf_2
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__buf_2's arc)"
        check "OpenSTA timing a chain through every cell (tests/views.test.tcl)"
        test views_sta_arc_deleted_is_caught
    }
    lib_delay_halved {
        file lib_delay_halved.tcl  args trimsizer__inv_2
        into "lib/trimsizer__tt_025C_1v80.lib (one cell_rise entry of trimsizer__inv_2)"
        check "the Liberty re-simulation (char/libcheck.tcl)"
        test views_liberty_delay_halved_is_caught
    }
    lib_input_power {
        file lib_input_power.tcl  args trimsizer__inv_16
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_16's input pin given the internal_power char/liberty.tcl wrote before the chain test)"
        check "the chain test (sim/chain.tcl): the inv chain's cell past 3 % high"
        test power_chain_catches_input_pin_internal_power_as_written_before
    }
    lib_rise_power_halved {
        file lib_rise_power_halved.tcl  args trimsizer__buf_16
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__buf_16's output rise_power table, VPWR, halved)"
        check "the chain test (sim/chain.tcl): the buf chain's cell past 3 % low"
        test power_chain_catches_one_rise_power_halved
    }
    lib_vddl_to_vpwr {
        file lib_vddl_to_vpwr.tcl  args trimsizer__lsdcvs_1
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__lsdcvs_1's VDDL internal_power booked to VPWR)"
        check "the chain test (sim/chain.tcl): the converter's VDDL energy past 3 % low"
        test power_chain_catches_a_converters_vddl_energy_booked_to_vpwr
    }
    lib_cap_x10 {
        file lib_cap_x10.tcl  args trimsizer__inv_2
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's input capacitance)"
        check "the Liberty re-simulation (char/libcheck.tcl)"
        test views_liberty_input_capacitance_x10_is_caught_by_the_resimulation
    }
    lib_no_cell_fall {
        file lib_no_cell_fall.tcl  args trimsizer__inv_2
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's cell_fall)"
        check "the Liberty re-simulation (char/libcheck.tcl)"
        test views_liberty_missing_table_is_named
    }
    lib_no_arc {
        file lib_no_arc.tcl  args trimsizer__inv_2
        into "lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's arc)"
        check "the Liberty re-simulation (char/libcheck.tcl)"
        test views_liberty_missing_table_is_named
    }
    block_straps_unjoined {
        file block_straps_unjoined.tcl  args {}
        into "the routed block's DEF (the converters' VDDL strap vias)"
        check "the block's LVS (block/lvs.tcl)"
        test block_lvs_catches_unjoined_vddl_straps
    }
    block_well_gap {
        file block_well_gap.tcl  args {}
        into "the routed block's DEF (converter ls0 in the well gap)"
        check "both DRC tools on the block (block/magic.tcl, the KLayout deck)"
        test block_drc_catches_well_gap
    }
    block_island_1v8 {
        file block_island_1v8.tcl  args {}
        into "the routed block's netlist (island cells at 1.8 V)"
        check "the block's STA check (block/sta.tcl)"
        test block_sta_catches_island_at_1v8
    }
    orfs_result_figures {
        file orfs_result_figures.tcl
        args {route_drc 3 antenna 1 our_output_violations 2 our_instances 0 kit_inv_buf_instances 4
              magic_drc 1 klayout 1 klayout_rules 0 lvs FAIL lvs_our_cells 0 gds_layers_missing 69/20}
        into "ORFS gcd's result (one figure at a time)"
        check "the ORFS judge (orfs/judge.tcl)"
        test orfs_judge_fails_on_each_damaged_figure
    }
    orfs_lvs_inv_swap {
        file orfs_lvs_inv_swap.tcl  args {}
        into "ORFS gcd's flat netlist (A and Y of one trimsizer__inv_1)"
        check "LVS of the final GDS (block/lvs.tcl)"
        test orfs_lvs_fails_on_netlist_damaged_at_our_cell
    }
    orfs_met1_square {
        file orfs_met1_square.rb  args {}
        into "ORFS gcd's final GDS (a 0.10 um met1 square)"
        check "the kit's KLayout deck (m1.1) and Magic drc(full) (block/magic.tcl)"
        test orfs_drc_fails_on_damaged_final_gds
    }
    orfs_no_override {
        file orfs_no_override.tcl  args {}
        into "the dist folder's orfs/config.mk (override removed)"
        check "ORFS's own make print- of the settings"
        test orfs_fragment_override_beats_the_platform_setting
    }
    orfs_tight_slew {
        file orfs_tight_slew.tcl  args {}
        into "ORFS gcd's final SDC (max transition 1 ps)"
        check "the slew check (orfs/final.tcl)"
        test orfs_slew_check_fails_on_damaged_limit
    }
    dist_gds_missing_macro {
        file dist_gds_missing_macro.tcl  args trimsizer__buf_4_1v26
        into "the dist folder's gds/trimsizer.gds (a macro's cell)"
        check "the dist check (dist/check.tcl)"
        test dist_check_fails_on_gds_missing_a_macro
    }
    dist_lef_size {
        file dist_lef_size.tcl  args trimsizer__inv_2
        into "the dist folder's lef/trimsizer.lef (trimsizer__inv_2's SIZE)"
        check "the dist check (dist/check.tcl)"
        test dist_check_fails_on_lef_size_unlike_gds
    }
    dist_lib_missing_cell {
        file dist_lib_missing_cell.tcl  args trimsizer__clkinv_8
        into "the dist folder's lib/trimsizer__ss_100C_1v60.lib (a cell renamed)"
        check "the dist check (dist/check.tcl)"
        test dist_check_fails_on_liberty_missing_a_cell
    }
    dist_cdl_width {
        file dist_cdl_width.tcl  args trimsizer__lsdcvs_2
        into "the dist folder's cdl/trimsizer.cdl (XMN4 of trimsizer__lsdcvs_2)"
        check "the dist check (dist/check.tcl)"
        test dist_check_fails_on_cdl_width_unlike_layout
    }
    dist_cdl_ports_swap {
        file cdl_ports_swap.tcl  args {trimsizer__inv_2_1v26 A Y}
        into "the dist folder's cdl/trimsizer.cdl (.SUBCKT trimsizer__inv_2_1v26: Y before A)"
        check "the dist check (dist/check.tcl: port order)"
        test dist_check_fails_on_cdl_ports_swapped
    }
    dist_dontuse_no_reason {
        file dist_dontuse_no_reason.tcl  args {}
        into "the dist folder's orfs/config.mk (a DONT_USE's reason)"
        check "the dist check (dist/check.tcl)"
        test dist_check_fails_on_dont_use_without_reason
    }
    signoff_digest {
        file signoff_record.tcl  args {digest trimsizer__buf_4}
        into "reports/signoff.md (trimsizer__buf_4's pex digest)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_one_changed_digest
    }
    signoff_missing {
        file signoff_record.tcl  args {missing trimsizer__lsdcvs_2}
        into "reports/signoff.md (trimsizer__lsdcvs_2's row)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_a_cell_missing_from_the_record
    }
    signoff_garbled {
        file signoff_record.tcl  args {garbled trimsizer__inv_1}
        into "reports/signoff.md (a column of trimsizer__inv_1's row)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_a_garbled_or_cut_record
    }
    signoff_cut {
        file signoff_record.tcl  args cut
        into "reports/signoff.md (cut before the verdicts)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_a_garbled_or_cut_record
    }
    signoff_verdict {
        file signoff_record.tcl  args {verdict trimsizer__inv_2}
        into "reports/signoff.md (a verdict of trimsizer__inv_2)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_a_garbled_or_cut_record
    }
    signoff_input {
        file signoff_record.tcl  args {input sim/bench.tcl}
        into "reports/signoff.md (the digest of sim/bench.tcl)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_names_what_changed_in_the_build
    }
    signoff_output {
        file signoff_record.tcl  args {output lib/trimsizer__ss_100C_1v60.lib}
        into "reports/signoff.md (the digest of a Liberty it wrote)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_fails_on_an_output_edited_after_the_run
    }
    netlist_line_added {
        file netlist_line_added.tcl  args {}
        into "the extraction of trimsizer__clkinv_4 (build/pex)"
        check "the sign-off gate (checks/signoff.tcl)"
        test signoff_gate_names_what_changed_in_the_build
    }
    ci_past {
        file citime_record.tcl  args {{.ci/run wall time} {2401 s (40.0 min)}}
        into "reports/citime.md (1 s past 40 minutes)"
        check "the goal ci_time (reports/goals.tcl) and the list (reports/shortfalls.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_test_failed {
        file citime_record.tcl  args {{test results} {104 passed, 1 failed}}
        into "reports/citime.md (a failed test)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_stage_failed {
        file citime_record.tcl  args {{views ended at} {1389.0 s (failed)}}
        into "reports/citime.md (a failed stage)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_eight_cores {
        file citime_record.tcl  args {{parallel jobs (nproc)} {8 (8)}}
        into "reports/citime.md (a run on eight cores)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_two_of_eight {
        file citime_record.tcl  args {{parallel jobs (nproc)} {2 (8)}}
        into "reports/citime.md (two jobs on eight cores)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_no_tests {
        file citime_record.tcl  args {{test results} {0 passed, 0 failed}}
        into "reports/citime.md (no test ran)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_garbled_time {
        file citime_record.tcl  args {{.ci/run wall time} n/a}
        into "reports/citime.md (an unparsed wall time)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_garbled_results {
        file citime_record.tcl  args {{test results} {all passed}}
        into "reports/citime.md (unparsed test results)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
    ci_cut {
        file citime_record.tcl  args {cut {.ci/run wall time}}
        into "reports/citime.md (cut before the wall time)"
        check "the goal ci_time (reports/goals.tcl)"
        test ci_time_judges_the_first_run_of_the_record
    }
}
