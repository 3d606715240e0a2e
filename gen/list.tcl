# make list-cells: every cell name, one per line
#   tclsh gen/list.tcl              every cell
#   tclsh gen/list.tcl row|ls       the cells of one kind
#   tclsh gen/list.tcl -dont-use    the DONT_USE list: the cells out of the
#                                   release (gen/cells.tcl release 0), as
#                                   committed in lib/trimsizer.dont_use
# (a command line only: tests/faults/mag.tcl sources every gen/ file in Magic)
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} { return }
set root [file normalize [file dirname [info script]]/..]
source $root/gen/cells.tcl
if {[lindex $argv 0] eq "-dont-use"} {
    puts "# trimsizer DONT_USE list: cells built, checked and characterised but out"
    puts "# of the release (gen/cells.tcl release 0; why: SHORTFALLS.md, goal"
    puts "# corner_function).  One cell a line; written by tclsh gen/list.tcl -dont-use."
    foreach c [cells::dont_use] { puts $c }
    exit 0
}
if {[lindex $argv 0] in {row ls}} {
    foreach c [cells::names [lindex $argv 0]] { puts $c }
    exit 0
}
if {[llength $argv]} { puts stderr "usage: tclsh gen/list.tcl \[row|ls|-dont-use\]"; exit 2 }
foreach c [cells::names] { puts $c }
