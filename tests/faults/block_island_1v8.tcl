# Deliberate test bug: the island's cells under their 1.8 V names (the
# _1v26 suffix dropped from every one of the 16), planted into a copy of
# the routed block's netlist (build/block/block.v).
# Must be caught by the block's STA check (block/sta.tcl on the copy): no
# island cell is timed at 1.26 V.
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
set n [regsub -all {(trimsizer__\w+?)_1v26 } $t {\1 } t2]
if {$n != 16} { text::fail "expected 16 island cells, found $n" }
text::write $t2
