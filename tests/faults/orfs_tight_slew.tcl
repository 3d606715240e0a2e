# Deliberate test bug: a maximum transition of 1 ps on the whole design,
# planted into a copy of ORFS's final SDC of gcd (6_final.sdc).
# Must be caught by the slew check (orfs/final.tcl on a copy of the results
# holding it): every output violates, ours among them.
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
text::write "$t\nset_max_transition 0.001 \[current_design\]\n"
