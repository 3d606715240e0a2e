# Deliberate test bug: an li1 spacing fault, planted into a copy of a
# chain cell (row cells).  The first stage's input pad grows right until it
# is li.3 (tpl rule li_sp) minus 0.05 um from the drain strap of column 1.
# Must be caught by both DRC tools: Magic drc(full) and the kit's KLayout
# deck (checks/arrange.tcl on the copy, sky130A_mr.drc).
lassign [lindex $info 0] x0 nf pitch
set gap [expr {[tpl::get rule li_sp] - 0.05}]
set xr [expr {$x0 + $pitch - $hl - $gap}]
paint::rect locali [expr {$x0 + $padhw}] [expr {$bary - $liw2}] $xr [expr {$pady + $hl}]
