# Deliberate test bug: the first li1 rectangle of one pin moved 1 um to the
# right, planted into a copy of a LEF (lib/trimsizer.lef).  Arguments: the
# macro and the pin.
# Must be caught by the LEF pin check (char/lefcheck.tcl, lefcheck::run):
# the pin lies off its layout shape.
source [file dirname [info script]]/text.tcl
lassign [text::args 2 "CELL PIN"] cell pin
set t [text::read]
lassign [text::lef_macro $t $cell] a e
set p [string first "  PIN $pin\n" $t $a]
if {$p < 0 || $p > $e} { text::fail "no PIN $pin in MACRO $cell" }
set re {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;}
if {![regexp -start $p -indices $re $t m]} { text::fail "no RECT in $cell/$pin" }
regexp -start $p $re $t -> x1 y1 x2 y2
set moved [format "RECT %.6f %s %.6f %s ;" [expr {$x1 + 1.0}] $y1 [expr {$x2 + 1.0}] $y2]
text::write [string replace $t [lindex $m 0] [lindex $m 1] $moved]
