# make test: run the flow stage by stage (a failed stage does not stop the
# others; its tests fail instead), then every test, then the time of each
# stage, and last the runner's line "N passed, N failed".
#   tclsh tests/flow.tcl [stage ...]
set root [file normalize [file dirname [info script]]/..]
cd $root
source $root/tech/template.tcl
# the commit under test, when the tree is clean (make release reads the record)
proc clean_head {} {
    if {[catch {exec git -C $::root status --porcelain --untracked-files=no} st] || [string trim $st] ne ""} { return "" }
    return [string trim [exec git -C $::root rev-parse HEAD]]
}
set head0 [clean_head]
set stages [expr {[llength $argv] ? $argv : {platform cells drc lvs sim xor views block dist orfs reports}}]
# the parallel jobs of each stage (make -j) and of the tests: the machine's
# core count (nproc; under `taskset -c 0,1` two), TS_JOBS if set.  The
# results do not depend on it (one cell and corner per ngspice session).
set jobs [expr {[info exists env(TS_JOBS)] && $env(TS_JOBS) ne "" ? $env(TS_JOBS) : [string trim [exec nproc]]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "ERROR: tests/flow.tcl: TS_JOBS '$jobs' is not a whole number >= 1"
    exit 2
}
puts "make test: $jobs parallel jobs (nproc [string trim [exec nproc]])"
set times {}
set failed {}
foreach s $stages {
    set t0 [tpl::ms]
    puts "=== make $s"
    flush stdout
    if {[catch {exec make --no-print-directory -j$jobs $s >@stdout 2>@stderr}]} { lappend failed $s }
    lappend times $s [expr {([tpl::ms] - $t0) / 1000.0}]
}
file delete -force $root/build/tests/summary.txt
set t0 [tpl::ms]
set code [catch {exec tclsh $root/tests/run.tcl -j $jobs >@stdout 2>@stderr} out opts]
lappend times tests [expr {([tpl::ms] - $t0) / 1000.0}]
puts "stage times (s):"
set total 0
foreach {s t} $times {
    puts [format "  %-10s %8.1f%s" $s $t [expr {$s in $failed ? "  (failed)" : ""}]]
    set total [expr {$total + $t}]
}
puts [format "  %-10s %8.1f" total $total]
# the last line CI reads: the runner's counts, a failed stage counted as a
# failed test of its own
set pass 0; set fail 1
set sf $root/build/tests/summary.txt
if {[file exists $sf]} {
    set f [open $sf]; regexp {(\d+) passed, (\d+) failed} [read $f] -> pass fail; close $f
}
foreach s $failed { puts "FAIL stage make $s" }
set fail [expr {$fail + [llength $failed]}]
# the list of figures not yet met, measured on this run
puts ""
catch {exec tclsh $root/reports/shortfalls.tcl} sf
puts $sf
puts ""
file mkdir $root/build/tests
set f [open $root/build/tests/result.txt w]
if {$head0 ne "" && $head0 eq [clean_head]} {
    puts $f "$head0 $pass passed, $fail failed"
} else {
    puts $f "uncommitted-tree $pass passed, $fail failed"
}
close $f
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
