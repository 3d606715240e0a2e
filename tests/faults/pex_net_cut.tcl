# Deliberate test bug: an internal net cut in two, planted into a copy of a
# cell's R+C extraction (build/pexrc/<cell>.spice): the first resistor
# between two nodes of one internal net (a_*) removed.
# Must be caught by the extraction check (gen/pexcheck.tcl,
# pexcheck::check): the net is in 2 pieces.
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
if {![regexp -line {^R\S* (a_\d+_\d+)\.\S+ \1\.\S+ .*$} $t line net]} { text::fail "no resistor inside an internal net" }
text::write [string map [list "$line\n" ""] $t]
