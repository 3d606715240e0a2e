# Deliberate test bug: one cell renamed away (<cell> to <cell>x) in a copy
# of one of the dist folder's Liberty files.  Argument: the cell.
# Must be caught by the dist folder's check (dist/check.tcl on the copy):
# no cell of that name in the Liberty.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
set from "cell (\"$cell\")"
set n [string first $from $t]
if {$n < 0} { text::fail "no $from" }
text::write [string replace $t $n [expr {$n + [string length $from] - 1}] "cell (\"${cell}x\")"]
