# Run checks/xor.drc (one KLayout process) and fail if any cell of ours is
# equal to a same-function kit cell (sky130hs, and the kit's level shifters).
#   tclsh checks/xor.tcl ?-ours DIR? ?-out FILE? ?-kit GDS?
# Default: every cell of `gen/list.tcl` from build/gds, result in build/xor/xor.txt.
# With -ours DIR: every *.gds in DIR (a folder of cells to check, named as
# ours: trimsizer__<function>).
# Exit 0: all DIFFERENT; 1: some EQUAL; 2: a cell missing or its function
# not mapped in xor.drc, or KLayout failed.

set root [file normalize [file dirname [info script]]/..]
set opt(-ours) ""
set opt(-out) $root/build/xor/xor.txt
# the kit: sky130hs (row-cell peers) and sky130_fd_sc_hd (its level shifters)
set opt(-kit) [list \
    [file join [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}] platforms sky130hs gds sky130_fd_sc_hs.gds] \
    [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]]
foreach {k v} $argv {
    if {![info exists opt($k)]} {
        puts stderr "usage: tclsh checks/xor.tcl ?-ours DIR? ?-out FILE? ?-kit GDS?"
        exit 2
    }
    set opt($k) $v
}

set cmd [list klayout -b -r $root/checks/xor.drc -rd kit=[join $opt(-kit) " "] -rd out=[file normalize $opt(-out)]]
if {$opt(-ours) eq ""} {
    set cells [split [string trim [exec tclsh $root/gen/list.tcl]] \n]
    lappend cmd -rd ours=$root/build/gds -rd cells=[join $cells " "]
} else {
    lappend cmd -rd ours=[file normalize $opt(-ours)]
}

file mkdir [file dirname $opt(-out)]
file delete $opt(-out)
set t0 [clock milliseconds]
if {[catch {exec {*}$cmd 2>@1} log]} {
    puts $log
    puts "xor: KLayout failed"
    exit 2
}
if {![file exists $opt(-out)]} { puts $log; puts "xor: no output $opt(-out)"; exit 2 }

set f [open $opt(-out)]; set lines [split [string trim [read $f]] \n]; close $f
set equal 0; set bad 0; set n 0
foreach l $lines {
    if {[string match "#*" $l] || [string match "equal *" $l]} continue
    incr n
    switch -- [lindex $l 3] {
        EQUAL     { incr equal; puts "xor: EQUAL: $l" }
        DIFFERENT {}
        default   { incr bad;   puts "xor: $l" }
    }
}
foreach l $lines { if {[string match "#*" $l]} { puts "xor: $l" } }
puts "xor: $n cells, equal $equal, unchecked $bad ([expr {([clock milliseconds] - $t0) / 1000.0}] s) -> $opt(-out)"
if {$equal} { exit 1 }
if {$bad}   { exit 2 }
exit 0
