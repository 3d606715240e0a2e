# Deliberate test bug: one macro's SIZE made wider than its cell (1.44 um
# to 1.92 um), planted into a copy of the dist folder's lef/trimsizer.lef.
# Argument: the macro (a 1.44 um wide cell).
# Must be caught by the dist folder's check (dist/check.tcl on the copy):
# the cell's boundary differs from the LEF SIZE.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
lassign [text::lef_macro $t $cell] a e
set b [string first "SIZE 1.440000 BY 3.330000" $t $a]
if {$b < 0 || $b > $e} { text::fail "MACRO $cell is not SIZE 1.440000 BY 3.330000" }
text::write [string replace $t $b [expr {$b + 24}] "SIZE 1.920000 BY 3.330000"]
