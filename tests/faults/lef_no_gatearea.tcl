# Deliberate test bug: the first ANTENNAGATEAREA line of one macro removed,
# planted into a copy of a LEF (lib/trimsizer.lef).  Argument: the macro.
# Must be caught by the antenna check of the LEF against the extraction
# (tests/antenna.test.tcl, ant::check): that pin's gate area is missing.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
lassign [text::lef_macro $t $cell] a b
set p [string first "ANTENNAGATEAREA" $t $a]
if {$p < 0 || $p > $b} { text::fail "macro $cell has no ANTENNAGATEAREA" }
set ls [string last "\n" $t $p]
set le [string first "\n" $t $p]
text::write [string replace $t $ls [expr {$le - 1}] ""]
