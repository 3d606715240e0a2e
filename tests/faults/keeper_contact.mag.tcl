# Deliberate test bug: the contacts of the keeper converter's intermediate
# node m on MP4's drain removed (the diffusion stays, with a narrower li1),
# planted into a copy of trimsizer__lskeep_<n> (gen/lskeep.tcl): MP4 no
# longer reaches MP3.
# Must be caught by LVS (checks/lvs.tcl on the copy's extraction).
lassign [ls::place [lskeep::_specs $params]] W specs
set sk2 [lindex $specs 1]
set xm [stage::col_x $sk2 1]
set ypb [expr {[tpl::get plan ypt] - [dict get $sk2 wp]}]
paint::box [expr {$xm - $hl}] $ypb [expr {$xm + $hl}] [tpl::get plan ypt]
erase pdc
paint::rect pdiff [expr {$xm - $hl}] $ypb [expr {$xm + $hl}] [tpl::get plan ypt]
paint::rect locali [expr {$xm - $hl}] [expr {$ypb + 0.06}] [expr {$xm + $hl}] [expr {[tpl::get plan ypt] - 0.06}]
