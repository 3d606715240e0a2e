# Deliberate test bug: one device's W or L set to another value in the
# schematic, planted into a copy of a cell's CDL (cdl/<cell>.cdl), the
# layout left as built.  Arguments: the cell, the device, W or L, the value
# (um).  A value just past the tolerance of the kit's netgen setup (1 % on
# W and L of every MOS device) must be caught by LVS alone (checks/lvs.tcl,
# checks/lvsjudge.tcl: property errors); the tests also run this script
# with a value within the tolerance, as the control that must pass (not a
# row of tests/faults/list.tcl).
source [file dirname [info script]]/text.tcl
lassign [text::args 4 {CELL DEVICE W|L VALUE}] cell dev prop val
if {$prop ni {W L}} { text::fail "property '$prop' is not W or L" }
if {![string is double -strict $val] || $val <= 0} { text::fail "value '$val' is not a positive number" }
set t [text::read]
if {![regexp -nocase -indices "\\n\\.subckt\\s+$cell\\s.*?\\n\\.ends" "\n$t" sub]} { text::fail "no .SUBCKT $cell" }
lassign $sub a b
# in "\n$t" the offsets are one past those of $t
if {![regexp -start [expr {$a - 1}] -line -indices "^$dev\\s\[^\\n\]*\\m$prop=(\\S+)" $t -> v]} { text::fail ".SUBCKT $cell: no device $dev with $prop=" }
if {[lindex $v 0] > $b} { text::fail ".SUBCKT $cell: no device $dev with $prop=" }
text::write [string replace $t {*}$v $val]
