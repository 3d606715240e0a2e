# Deliberate test bug: the cell_fall table of one cell's arc removed,
# planted into a copy of a Liberty file.  Argument: the cell.
# Must be caught by the re-simulation of the Liberty (char/libcheck.tcl,
# libcheck::compare), which names the missing table.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
text::write [text::drop_group [text::read] $cell "cell_fall ("]
