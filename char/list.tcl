# The characterisation jobs, one "<corner>/<cell>" a line (for make).
#   tclsh char/list.tcl [corner ...]
set root [file normalize [file dirname [info script]]/..]
source $root/gen/cells.tcl
source $root/char/corners.tcl
foreach k [expr {[llength $argv] ? $argv : [corners::names]}] {
    foreach c [corners::cells $k] { puts $k/$c }
}
