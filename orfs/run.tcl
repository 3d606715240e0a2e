# The standard-flow proof: ORFS's own gcd on sky130hs, run by ORFS's own
# Makefile, one line per step and a summary with the wall time.
#   tclsh orfs/run.tcl ours       make orfs: gcd with the dist folder's
#                                 fragment (orfs/gcd/config.mk), then the
#                                 checks; writes build/orfs/ours/result.txt
#                                 and reports/orfs.md
#   tclsh orfs/run.tcl baseline   make orfs-baseline: plain gcd, kit cells
#                                 only; writes reports/orfs_baseline.tcl
#   tclsh orfs/run.tcl ours -checks   the checks again on the last ORFS run
# environment: FLOW_HOME, PDK_ROOT, TS_BUILD (default build/), KLFLAGS (the
#   Makefile's), TS_ORFS_CORES (NUM_CORES for ORFS, default 2)
#
# Checks on ours (each a line of result.txt, "<key> <value>"):
#   route_drc      violations in ORFS's 5_route_drc.rpt
#   antenna        check_antennas on the final routing (orfs/final.tcl)
#   our_output_violations  max slew / max capacitance on our cells' outputs
#   our_instances  our cells in the final netlist; kit inv/buf must be 0
#   magic_drc      Magic drc(full), flattened, on ORFS's 6_final.gds
#                  (block/magic.tcl)
#   klayout        the kit deck (the Makefile's KLFLAGS) on 6_final.gds
#   lvs            netgen: Magic's extraction of 6_final.gds against the
#                  final netlist with power pins, our cells from their CDL
#                  (block/lvs.tcl), sky130hs cells from their own extraction
set t00 [clock milliseconds]
set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set which [lindex $argv 0]
if {$which ni {ours baseline}} { puts stderr "usage: tclsh orfs/run.tcl ours|baseline"; exit 2 }
set flow $env(FLOW_HOME)
set pdk $env(PDK_ROOT)
set cores [expr {[info exists env(TS_ORFS_CORES)] ? $env(TS_ORFS_CORES) : 2}]
set klflags [expr {[info exists env(KLFLAGS)] ? $env(KLFLAGS) : ""}]
set hs_lib $flow/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
set f [open $root/VERSION]; set version [string trim [read $f]]; close $f
set dist $build/dist/trimsizer-$version

set W $build/orfs/$which
set R $W/results/sky130hs/gcd/base
set L $W/logs/sky130hs/gcd/base
# the checks of the final GDS run the block's scripts (block/magic.tcl,
# block/lvs.tcl), which work in <TS_BUILD>/block: here $W/block
set S $W/block
set steps {}
set failed {}
proc step {name args} {
    global W steps failed
    set t0 [clock milliseconds]
    set log $W/$name.log
    set code [catch {exec {*}$args < /dev/null > $log 2>@1} err]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend steps $name [expr {$code ? "FAIL" : "ok"}] $dt
    puts [format "orfs %-10s %-4s %7.1f s" $name [expr {$code ? "FAIL" : "ok"}] $dt]
    flush stdout
    if {$code} {
        lappend failed $name
        puts "orfs: step $name failed, see $log: [string range $err 0 400]"
        finish 1
    }
}
proc finish {code} {
    global W steps t00
    set f [open $W/steps.txt w]
    foreach {n s t} $steps { puts $f "$n $s $t" }
    set wall [expr {([clock milliseconds] - $t00) / 1000.0}]
    puts $f "wall $wall"
    close $f
    puts [format "orfs: %d steps, wall time %.1f s" [expr {[llength $steps] / 3}] $wall]
    exit $code
}

# the ORFS flow, from scratch (-checks: keep the last run)
set checks_only [expr {"-checks" in $argv}]
if {!$checks_only} {
    file delete -force $W
    file mkdir $W
}
# ORFS's sky130hs KLayout tech file maps no LEF/DEF layer (KLayout 0.30
# reads its name-based layer map, yet the routing lands on 1/0 to 12/0,
# and the platform has no .map file): the final GDS merge gets the same
# tech file with the PDK's LEF/DEF map added, given on the command line
# (the platform sets KLAYOUT_TECH_FILE with `=`)
file mkdir $build/orfs
set lyt $build/orfs/sky130hs.lyt
set t [slurp $flow/platforms/sky130hs/sky130hs.lyt]
set map $pdk/sky130A/libs.tech/klayout/tech/sky130A.map
if {![string match *<lefdef>* $t] || ![file exists $map]} { puts stderr "ERROR: orfs/run.tcl: cannot add $map to sky130hs.lyt"; exit 1 }
set o [open $lyt w]
puts -nonewline $o [string map [list <lefdef> "<lefdef>\n   <map-file>$map</map-file>"] $t]
close $o
set make [list make -C $flow WORK_HOME=$W NUM_CORES=$cores KLAYOUT_TECH_FILE=$lyt]
if {$which eq "baseline"} {
    lappend make DESIGN_CONFIG=$flow/designs/sky130hs/gcd/config.mk
    set libs [list $hs_lib]
} else {
    if {![file exists $dist/orfs/config.mk]} { puts stderr "ERROR: orfs/run.tcl: no $dist (make dist)"; exit 1 }
    lappend make DESIGN_CONFIG=$root/orfs/gcd/config.mk TRIMSIZER_DIST=$dist
    set libs [list $hs_lib $dist/lib/trimsizer__tt_025C_1v80.lib]
}
# ORFS's own make, not a sub-make of ours: under `make -j2 orfs` the
# inherited jobserver runs ORFS's stages out of order (ORFS parallelises
# inside each stage, NUM_CORES)
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }
if {!$checks_only} { step flow {*}$make }
foreach p [list $R/6_final.odb $R/6_final.gds $L/6_report.json] {
    if {![file exists $p]} { puts "orfs: ORFS wrote no $p"; finish 1 }
}

# the figures ORFS reports at the end (6_report.json; the instance area is
# the standard cells', fill excluded: the entry next to its __stdcell count)
proc figures {json} {
    set t [slurp $json]
    set fig [dict create]
    foreach {key name} {finish__timing__setup__ws wns_ns finish__timing__setup__tns tns_ns
                        finish__power__total power_w finish__design__instance__area__stdcell area_um2
                        finish__design__instance__count__stdcell instances} {
        set v ""
        foreach {- x} [regexp -all -inline "\"$key\": (\[-0-9.eE+\]+)" $t] { set v $x }
        if {$v eq ""} { error "$json: no $key" }
        dict set fig $name $v
    }
    return $fig
}
set fig [figures $L/6_report.json]
set period [string trim [slurp $R/clock_period.txt]]
dict set fig period_ns $period

if {$which eq "baseline"} {
    set o [open $root/reports/orfs_baseline.tcl w]
    puts $o "# ORFS gcd on sky130hs with the kit's cells only (make orfs-baseline:"
    puts $o "# ORFS's own designs/sky130hs/gcd/config.mk, unchanged).  Read by"
    puts $o "# orfs/report.tcl for reports/orfs.md.  Figures from ORFS's 6_report.json."
    puts $o "set orfs_baseline {"
    foreach {k v} $fig { puts $o "    $k $v" }
    puts $o "}"
    close $o
    puts "orfs baseline: [join $fig { }] -> reports/orfs_baseline.tcl"
    finish 0
}

# ---------------------------------------------------------------- checks
file mkdir $S
set env(TS_ORFS_RESULTS) $R
set env(TS_ORFS_OUT) $S
set env(TS_ORFS_LIBS) $libs
step final openroad -exit -no_init $root/orfs/final.tcl
set rc $pdk/sky130A/libs.tech/magic/sky130A.magicrc
set env(TS_ROOT) $root
set env(TS_BUILD) $W
set env(TS_TOP) gcd
set env(TS_GDS) $R/6_final.gds
step layers klayout -b -r $root/block/layers.drc -rd input=$R/6_final.gds -rd top_cell=gcd -rd out=$S/layers.txt
step magic magic -dnull -noconsole -rcfile $rc $root/block/magic.tcl
step klayout sh -c "cd $S && klayout -b -r $pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$R/6_final.gds -rd top_cell=gcd -rd report=$S/klayout.lyrdb $klflags"
catch {exec tclsh $root/checks/lyrdb.tcl $S/klayout.lyrdb $S/klayout.txt}
step lvs netgen -batch source $root/block/lvs.tcl

# the result: one line per check
set res [dict create]
foreach {k v} $fig { dict set res $k $v }
# route DRC: ORFS's detailed-route report lists each violation with its box
set drc [slurp $W/reports/sky130hs/gcd/base/5_route_drc.rpt]
dict set res route_drc [llength [regexp -all -inline {violation type:} $drc]]
set ant 0
regexp {ANT-0002\] Found (\d+) net violations} [slurp $W/final.log] -> ant
dict set res antenna $ant
foreach line [split [string trim [slurp $S/final.txt]] \n] {
    if {[lindex $line 0] eq "master"} { dict set res [lindex $line 0]:[lindex $line 1] [lindex $line 2]; continue }
    dict set res [lindex $line 0] [lindex $line 1]
}
regexp {total (\d+)} [slurp $S/magic_drc.txt] -> n
dict set res magic_drc $n
regexp {total (\d+)} [slurp $S/klayout.txt] -> n
dict set res klayout $n
regexp {categories (\d+)} [slurp $S/klayout.txt] -> n
dict set res klayout_rules $n
set lv [lindex [split [slurp $S/lvs.txt] \n] 0]
dict set res lvs [expr {$lv eq "result PASS" ? "PASS" : "FAIL"}]
regexp {our_cells (\d+)} [slurp $S/lvs.txt] -> n
dict set res lvs_our_cells $n
# routing reached the GDS on the kit's layer numbers
set lay [dict create]
foreach line [split [string trim [slurp $S/layers.txt]] \n] { dict set lay {*}$line }
set miss {}
foreach ld {68/20 69/20 70/20 71/20 67/20 66/20 65/20} {
    if {![dict exists $lay $ld] || [dict get $lay $ld] == 0} { lappend miss $ld }
}
dict set res gds_layers_missing [expr {[llength $miss] ? [join $miss ,] : "none"}]
set o [open $W/result.txt w]
dict for {k v} $res { puts $o "$k $v" }
close $o

source $root/orfs/judge.tcl
set why [judge::verdict $res]
exec tclsh $root/orfs/report.tcl $W/result.txt > $root/reports/orfs.md
if {[llength $why]} {
    foreach w $why { puts "orfs: FAIL $w" }
    finish 1
}
puts "orfs: PASS: route DRC 0, antenna 0, no slew/cap violation on our outputs, [dict get $res our_instances] of our cells, magic 0, klayout 0, LVS match"
finish 0
