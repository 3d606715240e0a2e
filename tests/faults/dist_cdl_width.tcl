# Deliberate test bug: device XMN4 of one cell given W=2.5 in a copy of the
# dist folder's cdl/trimsizer.cdl.  Argument: the cell.
# Must be caught by the dist folder's check (dist/check.tcl on the copy):
# its schematic no longer matches the cell's LVS extraction.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
set a [string first ".SUBCKT $cell " $t]
if {$a < 0} { text::fail "no .SUBCKT $cell" }
if {![regexp -start $a -indices {XMN4 \S+ \S+ \S+ \S+ \S+ W=([0-9.]+)} $t -> w]} { text::fail "cell $cell: no XMN4 with W=" }
text::write [string replace $t {*}$w 2.5]
