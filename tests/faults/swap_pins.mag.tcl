# Deliberate test bug: the input and output port labels exchanged, planted
# into a copy of a cell.  Each signal label is erased and made again on the
# other pin's li1 shape (from the geometry gen/build.tcl wrote for the
# cell, build/geom/<cell>.tcl).
# Must be caught by LVS (checks/lvs.tcl on the copy's extraction).
source $fault_in/../geom/$cell.tcl
set in [cells::get $cell in]
set o  [cells::get $cell out]
foreach pin [dict get $geom pins] {
    lassign $pin name dir use layer x1 y1 x2 y2
    if {$layer ne "li1"} continue
    set r($name) [list $x1 $y1 $x2 $y2]
}
foreach n [list $in $o] {
    if {![info exists r($n)]} { fault_fail "no li1 shape of pin $n" }
    paint::box {*}$r($n)
    erase labels
}
paint::port $o 1 locali {*}$r($in) output signal
paint::port $in 2 locali {*}$r($o) input signal
