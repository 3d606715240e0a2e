# Deliberate test bug: an inner node cut, planted into a copy of a buffer
# (a chain of two stages or more).  The li1 bar from stage 1's output to
# stage 2's gate is cut just left of stage 2's contact pad.
# Must be caught by LVS (checks/lvs.tcl on the copy's extraction).
if {[llength $info] < 2} { fault_fail "needs two stages" }
lassign [lindex $info 0] x0 nf pitch
set nx0 [lindex $info 1 0]
set xc [expr {$nx0 - $padhw - 0.1}]
paint::box [expr {$xc - 0.05}] [expr {$bary - $liw2}] [expr {$xc + 0.05}] [expr {$bary + $liw2}]
erase locali
