# make orfs: ORFS's own gcd on sky130hs with the dist folder's fragment
# (orfs/run.tcl), its checks (orfs/judge.tcl), and those checks failing on
# damaged inputs.

namespace eval orfst {}
proc orfst::dir {} { return $::build/orfs/ours }
proc orfst::dist {} {
    set f [open $::root/VERSION]; set v [string trim [read $f]]; close $f
    return $::build/dist/trimsizer-$v
}

test orfs_gcd_with_our_cells_passes_every_check {
    source $root/orfs/judge.tcl
    set rf [orfst::dir]/result.txt
    t::assert {[file exists $rf]} "no $rf (make orfs)"
    set res [judge::read $rf]
    set why [judge::verdict $res]
    t::assert {![llength $why]} "ORFS gcd: [join $why {; }]"
    # the run used ORFS's own gcd and the dist folder's fragment
    set log [t::read [orfst::dir]/logs/sky130hs/gcd/base/2_1_floorplan.log]
    t::assert {[string match "*[orfst::dist]/orfs/dont_use.tcl*" $log]} "floorplan did not source the dont_use hook"
    # the report shows ours against the committed kit-only baseline
    set md [t::read $root/reports/orfs.md]
    source $root/reports/orfs_baseline.tcl
    t::assert {[string match "*| standard-cell area (um2) | [format %.1f [dict get $orfs_baseline area_um2]] |*" $md]} "reports/orfs.md: no baseline area"
    t::assert {[regexp {\| worst setup slack \(ns\) \| -?[0-9.]+ \| -?[0-9.]+ \| [0-9.]+ \|} $md]} "reports/orfs.md: no slack ratio"
    t::assert {![regexp {wall|[0-9]+ s\y} $md]} "reports/orfs.md holds a wall time"
}

# every rule of the judge fails when its figure is damaged (the fault
# orfs_result_figures: one copy of the result per figure)
test orfs_judge_fails_on_each_damaged_figure {
    source $root/orfs/judge.tcl
    set s [t::scratch orfs_judge]
    fault::plant orfs_result_figures $s/damaged -in [orfst::dir]/result.txt
    set n 0
    foreach {k bad} [dict get [fault::row orfs_result_figures] args] {
        set d [judge::read $s/damaged/$k.txt]
        t::assert {[dict get $d $k] eq $bad} "$k: the copy holds '[dict get $d $k]', not '$bad'"
        set why [judge::verdict $d]
        t::assert {[llength $why] == 1 && [string match "$k = *" [lindex $why 0]]} "damaged $k=$bad: verdict '$why'"
        incr n
    }
    t::assert {$n == [llength $judge::rules] / 3} "$n figures damaged, the judge has [expr {[llength $judge::rules] / 3}] rules"
    set res [judge::read [orfst::dir]/result.txt]
    set why [judge::verdict [dict remove $res lvs]]
    t::assert {[string match "lvs: not measured*" [lindex $why 0]]} "a missing check passed: $why"
}

# LVS of the final GDS fails when the netlist is wrong at one of our cells
# (the fault orfs_lvs_inv_swap: the input and output nets of one
# trimsizer__inv_1 exchanged); block/lvs.tcl works in <TS_BUILD>/block
test orfs_lvs_fails_on_netlist_damaged_at_our_cell {
    set s [t::scratch orfs_lvs]
    file mkdir $s/block
    file copy [orfst::dir]/block/lvs $s/block/lvs
    fault::plant orfs_lvs_inv_swap $s/block/block_lvs.v -in [orfst::dir]/block/block_lvs.v
    t::sh env TS_BUILD=$s TS_TOP=gcd netgen -batch source $root/block/lvs.tcl
    set r [t::read $s/block/lvs.txt]
    t::assert {[string match "result FAIL*" $r]} "LVS passed a netlist with A and Y swapped at an inv_1: $r"
    # and the same copy undamaged passes (the damage, not the copy, fails it)
    file copy -force [orfst::dir]/block/block_lvs.v $s/block/block_lvs.v
    t::sh env TS_BUILD=$s TS_TOP=gcd netgen -batch source $root/block/lvs.tcl
    t::assert {[string match "result PASS*" [t::read $s/block/lvs.txt]]} "the undamaged copy fails LVS"
}

# the kit deck and Magic drc(full) see a damaged final GDS (the fault
# orfs_met1_square: a met1 square of 0.10 um, met1 width 0.14, on top of
# the routing)
test orfs_drc_fails_on_damaged_final_gds {
    set s [t::scratch orfs_drc]
    file mkdir $s/block
    fault::plant orfs_met1_square $s/gcd.gds -in [orfst::dir]/results/sky130hs/gcd/base/6_final.gds
    set kl [exec sh -c "cd $s && klayout -b -r $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$s/gcd.gds -rd top_cell=gcd -rd report=$s/k.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > k.log 2>&1; echo done"]
    t::sh -status st tclsh $root/checks/lyrdb.tcl $s/k.lyrdb $s/k.txt
    t::assert {$st == 1} "the kit deck found nothing on a damaged GDS: [t::read $s/k.txt]"
    t::assert {[string match "*m1.1*" [t::read $s/k.txt]]} "kit deck: no met1 width error: [t::read $s/k.txt]"
    t::sh env TS_BUILD=$s TS_TOP=gcd TS_GDS=$s/gcd.gds {*}$t::magic $root/block/magic.tcl < /dev/null
    regexp {total (\d+)} [t::read $s/block/magic_drc.txt] -> n
    t::assert {$n > 0} "Magic drc(full) found nothing on a damaged GDS"
}

# the platform sets MIN_BUF_CELL_AND_PORTS and ABC_DRIVER_CELL with `=`
# after the design config: the fragment's `override` keeps ours; without it
# the kit's buffer comes back (a damaged copy of the fragment)
test orfs_fragment_override_beats_the_platform_setting {
    set out [t::sh make -s -C $env(FLOW_HOME) DESIGN_CONFIG=$root/orfs/gcd/config.mk TRIMSIZER_DIST=[orfst::dist] \
        print-MIN_BUF_CELL_AND_PORTS print-ABC_DRIVER_CELL print-PRE_FLOORPLAN_TCL]
    t::assert {[string match "*MIN_BUF_CELL_AND_PORTS: trimsizer__buf_4 A X*" $out]} $out
    t::assert {[string match "*ABC_DRIVER_CELL: trimsizer__buf_1*" $out]} $out
    # the fault orfs_no_override in a copy of the folder
    set s [t::scratch orfs_override]/trimsizer-damaged
    file copy [orfst::dist] $s
    fault::plant orfs_no_override $s/orfs/config.mk -in [orfst::dist]/orfs/config.mk
    set out [t::sh make -s -C $env(FLOW_HOME) DESIGN_CONFIG=$root/orfs/gcd/config.mk TRIMSIZER_DIST=$s \
        print-MIN_BUF_CELL_AND_PORTS print-ABC_DRIVER_CELL]
    t::assert {[string match "*MIN_BUF_CELL_AND_PORTS: sky130_fd_sc_hs__buf_4 A X*" $out]} "without override: $out"
    file delete -force [file dirname $s]
}

# the slew/cap check sees our outputs: with a 1 ps max transition (the
# fault orfs_tight_slew, in a copy of the results' SDC) every output
# violates, ours among them
test orfs_slew_check_fails_on_damaged_limit {
    set s [t::scratch orfs_slew]
    set R [orfst::dir]/results/sky130hs/gcd/base
    file mkdir $s/results
    foreach f {6_final.odb 6_final.spef} { file link -symbolic $s/results/$f $R/$f }
    fault::plant orfs_tight_slew $s/results/6_final.sdc -in $R/6_final.sdc
    set v [orfst::dist]/lib/trimsizer__tt_025C_1v80.lib
    set hs $env(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
    t::sh env TS_ORFS_RESULTS=$s/results TS_ORFS_OUT=$s TS_ORFS_LIBS=[list $hs $v] openroad -exit -no_init $root/orfs/final.tcl
    source $root/orfs/judge.tcl
    set res [judge::read $s/final.txt]
    t::assert {[dict get $res our_output_violations] > 0} "a 1 ps limit left our outputs clean: [dict get $res our_output_violations]"
    t::assert {[dict get $res max_slew_violations] > 0} "a 1 ps limit: no slew violation counted"
}
