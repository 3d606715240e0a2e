# Deliberate test bug: netgen's LVS report of one cell cut short, planted
# into a copy (the first half of its bytes kept, as a run that died while
# writing would leave it).  No arguments.
# Must be caught by the LVS verdict (lvslib::report, checks/lvsjudge.tcl):
# the report is cut short, so the cell fails.
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
if {[string length $t] < 200} { text::fail "too short to be a netgen report" }
text::write [string range $t 0 [expr {[string length $t] / 2 - 1}]]
