# make list-cells: every cell name, one per line
set root [file normalize [file dirname [info script]]/..]
source $root/gen/cells.tcl
foreach c [cells::names] { puts $c }
