# make test: run the flow's stages in one make run (a failed stage does not
# stop the others; its tests fail instead), then every test, then the time
# each stage ended, and last the runner's line "N passed, N failed".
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
set stages [expr {[llength $argv] ? $argv : {platform cells drc lvs xor sim views block dist orfs reports}}]
# the quick stages every other one needs, one make run each, in order; then
# the rest in one make run
set serial {platform cells drc lvs xor}
# the parallel jobs of each stage (make -j) and of the tests: the machine's
# core count (nproc; under `taskset -c 0,1` two), TS_JOBS if set.  The
# results do not depend on it (one cell and corner per ngspice session).
set jobs [expr {[info exists env(TS_JOBS)] && $env(TS_JOBS) ne "" ? $env(TS_JOBS) : [string trim [exec nproc]]}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "ERROR: tests/flow.tcl: TS_JOBS '$jobs' is not a whole number >= 1"
    exit 2
}
puts "make test: $jobs parallel jobs (nproc [string trim [exec nproc]])"
puts "make test: commit [expr {$head0 ne "" ? $head0 : "[string trim [exec git -C $root rev-parse HEAD]] with uncommitted changes"}], started [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
# The quick stages one by one, then the long ones in one make run (-k: a
# failed target stops only what depends on it), so that their jobs fill the
# cores another leaves idle (ORFS's single-threaded steps, the tail of the
# characterisation).  Each stage records the time it ended in
# build/stages.txt (the Makefile's stage_done); a stage missing there failed.
set times {}
set failed {}
file mkdir $root/build
set sf0 $root/build/stages.txt
file delete -force $sf0
set t0 [tpl::ms]
set s0 [clock seconds]
set rest {}
foreach s $stages {
    if {$s ni $serial} { lappend rest $s; continue }
    puts "=== make -j$jobs $s"
    flush stdout
    catch {exec make --no-print-directory -j$jobs $s >@stdout 2>@stderr}
}
if {[llength $rest]} {
    puts "=== make -k -j$jobs [join $rest]"
    flush stdout
    catch {exec make --no-print-directory -k -j$jobs {*}$rest >@stdout 2>@stderr}
}
set ended [dict create]
if {[file exists $sf0]} {
    set f [open $sf0]
    foreach l [split [read $f] "\n"] {
        if {[regexp {^(\S+) (\d+)$} $l -> st t] && ![dict exists $ended $st]} { dict set ended $st [expr {$t - $s0}] }
    }
    close $f
}
foreach s $stages {
    if {[dict exists $ended $s]} {
        lappend times $s [dict get $ended $s]
    } else {
        lappend failed $s
        lappend times $s [expr {([tpl::ms] - $t0) / 1000.0}]
    }
}
set flow_s [expr {([tpl::ms] - $t0) / 1000.0}]
file delete -force $root/build/tests/summary.txt
set t0 [tpl::ms]
set code [catch {exec tclsh $root/tests/run.tcl -j $jobs >@stdout 2>@stderr} out opts]
set tests_s [expr {([tpl::ms] - $t0) / 1000.0}]
puts "stage ended at (s from the start of the flow; the stages overlap):"
foreach {s t} $times {
    puts [format "  %-10s %8.1f%s" $s $t [expr {$s in $failed ? "  (failed)" : ""}]]
}
puts [format "  %-10s %8.1f" flow $flow_s]
puts [format "  %-10s %8.1f  (after the flow)" tests $tests_s]
puts [format "  %-10s %8.1f" total [expr {$flow_s + $tests_s}]]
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
