# make dist: the library folder (dist/dist.tcl) and its check
# (dist/check.tcl), and the check failing on damaged copies of the folder.

namespace eval dist {}
proc dist::folder {} {
    set f [open $::root/VERSION]; set v [string trim [read $f]]; close $f
    return $::build/dist/trimsizer-$v
}
# a copy of the folder with the planted fault <name> in its file <file>
# (tests/faults/list.tcl): the check must fail and say `expect`
proc dist::must_fail {name file expect} {
    set d [t::scratch dist_$name]/trimsizer-damaged
    file copy [dist::folder] $d
    fault::plant $name $d/$file -in [dist::folder]/$file
    set out [t::sh -status st tclsh $::root/dist/check.tcl $d]
    t::assert {$st != 0} "$name: the check passed a damaged folder:\n$out"
    t::assert {[string match *$expect* $out]} "$name: the check failed without saying '$expect':\n$out"
    file delete -force [file dirname $d]
}

test dist_folder_passes_its_check {
    set d [dist::folder]
    t::assert {[file isdirectory $d]} "no $d (make dist)"
    set out [t::sh tclsh $root/dist/check.tcl $d]
    t::assert {[string match "*dist check: PASS*" $out]} $out
    # every Liberty corner of lib/ is in the folder, byte for byte
    foreach l [glob $root/lib/trimsizer__*.lib] {
        t::assert {[t::read $l] eq [t::read $d/lib/[file tail $l]]} "lib/[file tail $l] differs in the folder"
    }
    t::assert {[t::read $root/LICENSE] eq [t::read $d/LICENSE]} "LICENSE differs"
    # the GDS holds the twins, the LEF's 41 macros or however many it has
    set nlef [regexp -all -line {^MACRO } [t::read $d/lef/trimsizer.lef]]
    set ngds [llength [split [string trim [t::sh klayout -b -r $root/dist/gds.rb -rd list=$d/gds/trimsizer.gds]] \n]]
    t::assert {$nlef == $ngds && $nlef > [llength [cells::names]]} "LEF $nlef macros, GDS $ngds cells"
}

test dist_fragment_dont_use_has_the_kit_cells_and_reasons {
    set mk [t::read [dist::folder]/orfs/config.mk]
    foreach fam {inv buf clkbuf clkinv} {
        t::assert {[regexp "export DONT_USE_CELLS \\+= sky130_fd_sc_hs__${fam}_\\* +# \\S" $mk]} "no DONT_USE line with a reason for sky130_fd_sc_hs__${fam}_*"
    }
    foreach v {MIN_BUF_CELL_AND_PORTS ABC_DRIVER_CELL} {
        t::assert {[regexp "override export $v = trimsizer__" $mk]} "$v not forced to ours"
    }
    t::assert {[regexp {export PRE_FLOORPLAN_TCL \?= \$\(TRIMSIZER_HOME\)/orfs/dont_use.tcl} $mk]} "no floorplan hook"
}

test dist_check_fails_on_gds_missing_a_macro {
    dist::must_fail dist_gds_missing_macro gds/trimsizer.gds "no cell trimsizer__buf_4_1v26"
}

test dist_check_fails_on_lef_size_unlike_gds {
    dist::must_fail dist_lef_size lef/trimsizer.lef "cell trimsizer__inv_2 boundary"
}

test dist_check_fails_on_liberty_missing_a_cell {
    dist::must_fail dist_lib_missing_cell lib/trimsizer__ss_100C_1v60.lib "no cell trimsizer__clkinv_8"
}

test dist_check_fails_on_cdl_width_unlike_layout {
    dist::must_fail dist_cdl_width cdl/trimsizer.cdl "trimsizer__lsdcvs_2 against"
}

# two ports of a macro swapped in the folder's CDL: netgen still matches
# by name; the check fails on the port order a user instantiates by
test dist_check_fails_on_cdl_ports_swapped {
    dist::must_fail dist_cdl_ports_swap cdl/trimsizer.cdl "port order of trimsizer__inv_2_1v26: cdl/trimsizer.cdl has (Y A VPWR VGND VPB VNB), the library states (A Y VPWR VGND VPB VNB)"
}

test dist_check_fails_on_dont_use_without_reason {
    dist::must_fail dist_dontuse_no_reason orfs/config.mk "DONT_USE sky130_fd_sc_hs__clkbuf_* without its reason"
}

test dist_refuses_missing_input_and_writes_nothing {
    set s [t::scratch dist_refuse]
    file mkdir $s/build/gds
    set out $s/out
    set code [catch {exec env TS_BUILD=$s/build tclsh $root/dist/dist.tcl $out 2>@1} msg]
    t::assert {$code != 0} "dist.tcl ran without the built cells: $msg"
    t::assert {[string match "*ERROR: dist/dist.tcl: macro trimsizer__inv_1: missing*trimsizer__inv_1.gds*" $msg]} "unclear error: $msg"
    t::assert {![file exists $out]} "dist.tcl wrote $out after refusing"
}
