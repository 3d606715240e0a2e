# Deliberate test bug: a poly spacing fault, planted into a copy of a chain
# cell whose last stage has two fingers or more.  Its first gate finger is
# widened toward its neighbour until the two are poly.2 (tpl rule poly_sp)
# minus 0.06 um apart, only outside the diffusion (no new device).
# Must be caught by both DRC tools: Magic drc(full) and the kit's KLayout
# deck (checks/arrange.tcl on the copy, sky130A_mr.drc).
lassign [lindex $info end] x0 nf pitch
if {$nf < 2} { fault_fail "needs a stage with two fingers" }
set l [dict get [tpl::get dev n] l]
set g0 [expr {$x0 + $pitch / 2.0}]
set g1 [expr {$g0 + $pitch}]
set gap [expr {[tpl::get rule poly_sp] - 0.06}]
paint::rect poly [expr {$g0 + $l / 2.0}] [expr {[tpl::get plan ynt_max] + 0.1}] \
    [expr {$g1 - $l / 2.0 - $gap}] [expr {[tpl::get plan ypb_min] - 0.1}]
