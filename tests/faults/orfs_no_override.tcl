# Deliberate test bug: the dist folder's ORFS fragment without `override`
# (every "override export" made a plain "export"), planted into a copy of
# the folder's orfs/config.mk.
# Must be caught by the fragment check: ORFS's platform then sets
# MIN_BUF_CELL_AND_PORTS back to the kit's buffer (make print-... in
# $FLOW_HOME with the copy).
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
set t2 [string map {"override export" "export"} $t]
if {$t2 eq $t} { text::fail "no 'override export'" }
text::write $t2
