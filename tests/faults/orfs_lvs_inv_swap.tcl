# Deliberate test bug: the input and output nets of one trimsizer__inv_1
# exchanged, planted into a copy of the flat netlist of ORFS's routed gcd
# (build/orfs/ours/block/block_lvs.v, orfs/final.tcl).
# Must be caught by LVS of the final GDS (block/lvs.tcl on the copy).
source [file dirname [info script]]/text.tcl
text::args 0 ""
set v [text::read]
if {![regexp -indices {trimsizer__inv_1 \S+ \(\.A\(([^)]+)\), \.Y\(([^)]+)\)} $v -> a y]} {
    text::fail "no trimsizer__inv_1 instance with A, Y"
}
set na [string range $v {*}$a]; set ny [string range $v {*}$y]
set v [string replace $v {*}$y $na]
set v [string replace $v {*}$a $ny]
text::write $v
