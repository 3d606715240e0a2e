# Deliberate test bug: converter ls0 moved 0.96 um left into the well gap
# (its VDDH nwell then 0.58 um from the island's VDDL nwell, under
# nwell.2a), planted into a copy of the routed block's DEF
# (build/block/block_lvs.def).
# Must be caught by both DRC tools on the block's GDS (block/gds.tcl,
# block/magic.tcl: a well rule; the KLayout deck: nwell.2a).
source [file dirname [info script]]/text.tcl
text::args 0 ""
source [file dirname [info script]]/../../block/plan.tcl
set t [text::read]
set nx [expr {round([plan::get col_x] * 1000) - 960}]
set n [regsub {(\n    - ls0 \S+ \+ FIXED \( )(\d+)} $t "\\1$nx" t2]
if {$n != 1} { text::fail "no ls0 placed FIXED" }
text::write $t2
