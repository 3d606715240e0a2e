# Deliberate test bug: the only contact of a node removed, planted into a
# copy of a chain cell.  The poly contact of the last stage's gate is
# erased; its li1 pad and poly stay, so the gate floats.
# Must be caught by LVS (checks/lvs.tcl on the copy's extraction).
lassign [lindex $info end] x0 nf pitch
paint::box [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
erase pc
paint::rect poly [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
paint::rect locali [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
