# Deliberate test bug: the converters' VDDL straps left unjoined to the
# island grid, planted into a copy of the routed block's DEF
# (build/block/block_lvs.def): every via2 onto a strap (a "NEW met2 0 +
# SHAPE STRIPE ( x y ) M2M3_PR" segment, one per converter of
# block/plan.tcl) taken out.
# Must be caught by the block's LVS (block/gds.tcl, block/magic.tcl,
# block/lvs.tcl on the copy).
source [file dirname [info script]]/text.tcl
text::args 0 ""
source [file dirname [info script]]/../../block/plan.tcl
set t [text::read]
set n [regsub -all {\n      NEW met2 0 \+ SHAPE STRIPE \( \d+ \d+ \) M2M3_PR} $t "" t2]
set nc [llength [plan::get converters]]
if {$n != $nc} { text::fail "expected $nc strap vias, found $n" }
text::write $t2
