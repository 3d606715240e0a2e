# The LVS verdict of every cell, from what checks/lvs.tcl left (tclsh):
#   tclsh checks/lvsjudge.tcl
# environment: as checks/lvs.tcl (TS_ROOT, TS_BUILD, TS_CELLS, TS_LAYOUT,
# TS_OUT).
#
# A cell passes only when all of these hold:
#   - checks/lvs.tcl left no error for it (<out>/<cell>.err);
#   - netgen's report <out>/<cell>.out is whole and says the circuits match
#     uniquely with no property errors (lvslib::report: a missing, empty,
#     cut or garbled report, or a line of a form it does not know, fails);
#   - the .subckt line of its filled schematic (<out>/cdl/<cell>.cdl) and
#     of its extraction (<layout>/<cell>.spice) list the ports in the
#     order the library states (lvslib::ports), which netgen, pairing pins
#     by name, does not check.
# Writes <out>/summary.txt, one line per cell "<cell> PASS" or
# "<cell> FAIL <reasons>"; prints "lvs: N cells, M failed" and each failed
# cell.  Exit 0 when every cell passes, 1 when one fails, 2 when there is
# nothing to judge.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set laydir [expr {[info exists env(TS_LAYOUT)] ? $env(TS_LAYOUT) : "$build/lvs"}]
set out   [expr {[info exists env(TS_OUT)] ? $env(TS_OUT) : "$build/lvs_out"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/checks/lvslib.tcl
set cell_list [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]
if {![llength $cell_list]} {
    puts stderr "ERROR: checks/lvsjudge.tcl: no cell to judge"
    exit 2
}
if {![file isdirectory $out]} {
    puts stderr "ERROR: checks/lvsjudge.tcl: no LVS output folder $out (run checks/lvs.tcl first)"
    exit 2
}

set lines {}
set failed {}
foreach cell $cell_list {
    if {[catch {cells::get $cell} err]} {
        puts stderr "ERROR: checks/lvsjudge.tcl: $err"
        exit 2
    }
    set why {}
    if {[file exists $out/$cell.err]} {
        set f [open $out/$cell.err]; lappend why [string trim [read $f]]; close $f
    } else {
        lappend why {*}[lvslib::report $out/$cell.out $cell [lvslib::ports $cell]]
        set p [lvslib::port_order $cell [list "the schematic $out/cdl/$cell.cdl" $out/cdl/$cell.cdl \
                                             "the extraction $laydir/$cell.spice" $laydir/$cell.spice]]
        if {$p ne ""} { lappend why $p }
    }
    if {[llength $why]} {
        lappend lines "$cell FAIL [join $why {; }]"
        lappend failed $cell
    } else {
        lappend lines "$cell PASS"
    }
}
set f [open $out/summary.txt w]; puts $f [join $lines \n]; close $f
puts "lvs: [llength $cell_list] cells, [llength $failed] failed[expr {[llength $failed] ? ": [join $failed {, }]" : ""}]"
foreach l $lines { if {[lindex $l 1] eq "FAIL"} { puts "  $l" } }
exit [expr {[llength $failed] > 0}]
