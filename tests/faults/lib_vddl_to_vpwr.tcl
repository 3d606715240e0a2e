# Deliberate test bug: a converter's energy from VDDL booked to VPWR,
# planted into a copy of a Liberty file: the related_pg_pin of the
# converter's VDDL internal_power group on its output pin made "VPWR".
# Argument: the converter.
# Must be caught by the chain test (sim/chain.tcl): the converter's VDDL
# energy in OpenSTA (none) against the simulated one, past the 3 % limit.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
lassign [text::lib_cell $t $cell] ca cb
# the output pin's groups: from its direction to the cell's end
set o [string first "direction : \"output\"" $t $ca]
if {$o < 0 || $o > $cb} { text::fail "cell $cell: no output pin" }
set ca $o
set body [string range $t $ca $cb]
set n [regsub -all {related_pg_pin : "VDDL";} $body {related_pg_pin : "VPWR";} body2]
if {$n != 1} { text::fail "cell $cell: $n internal_power groups of VDDL on its output pin, not one" }
text::write [string replace $t $ca $cb $body2]
