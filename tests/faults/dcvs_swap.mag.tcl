# Deliberate test bug: the DCVS half latch's inputs swapped, A on MN3 and
# inb on MN4, planted into a copy of trimsizer__lsdcvs_<n> (gen/lsdcvs.tcl)
# by re-wiring the two nfet gate contacts: the inb bar is cut before L's
# contact and the A met1 removed; A then reaches L's contact on row_n, and
# inb reaches R's contact on met1 two tracks lower, rising to row_n at R.
# Must be caught by LVS (checks/lvs.tcl) and by the post-layout bench
# (sim/postlayout.tcl ls tt: the function check fails).
lassign [lsdcvs::_place $params] W specs
set xI [dict get $specs I x0]; set xL [dict get $specs L x0]; set xR [dict get $specs R x0]
set dI [stage::col_x [dict get $specs I] 1]
set yn [tpl::get plan row_n]
paint::box [expr {$dI + $hl}] [expr {$yn - $liw2}] [expr {$xL - $padhw}] [expr {$yn + $liw2}]
erase locali
set h [expr {$hl + [tpl::get rule m1_enc2]}]
paint::box [expr {$xI - $h}] [expr {$yn - $h}] [expr {$xR + $h}] [expr {$yn + $h}]
erase metal1
erase mcon
paint::m1bar A $yn [list $xI $xL]
set y2 [expr {$yn - 2 * [tpl::get platform m1_pitch]}]
paint::m1bar inb $y2 [list $dI]
set e [expr {$hl + [tpl::get rule m1_enc]}]
paint::net inb metal1 $dI [expr {$y2 - $e}] [expr {$xR + $e}] [expr {$y2 + $e}]
paint::net inb metal1 [expr {$xR - $e}] $y2 [expr {$xR + $e}] $yn
paint::m1bar inb $yn [list $xR]
