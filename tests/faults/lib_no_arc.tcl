# Deliberate test bug: one cell's timing group (its only arc) removed,
# planted into a copy of a Liberty file.  Argument: the cell.
# Must be caught by the check the row names: the re-simulation of the
# Liberty (char/libcheck.tcl, which names the missing arc) or OpenSTA
# timing a chain through every cell (no path through the cell).
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
text::write [text::drop_group [text::read] $cell "timing () \{"]
