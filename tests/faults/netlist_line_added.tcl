# Deliberate test bug: one comment line appended to a copy of a cell's
# extracted netlist (build/pex/<cell>.spice), so its digest changes.
# Must be caught by the sign-off gate (checks/signoff.tcl check on a build
# holding the copy): that cell's pex digest differs from the record.
source [file dirname [info script]]/text.tcl
text::args 0 ""
text::write "[text::read]* one more line\n"
