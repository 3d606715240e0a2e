# Deliberate test bug: the nfet-resistor converter's resistor MR3 loses its
# only gate contact, planted into a copy of trimsizer__lsnres_<n>
# (gen/lsnres.tcl).  The poly contact beside X3 is erased (its poly and
# li1 stay), so MR3's gate floats.
# Must be caught by LVS (checks/lvs.tcl: no unique match).  The post-layout
# bench does not catch it (measured: the cell still converts at tt, ss
# -40 C and at 0.8 V, nq reaching nqh through the bleeder MB3 alone).
lassign [lsnres::_place $params] W specs
lassign [lsnres::_ties_x [dict get $specs X3 x0]] xa -
set rn [tpl::get plan row_n]
paint::box [expr {$xa - $hl}] [expr {$rn - $hl}] [expr {$xa + $hl}] [expr {$rn + $hl}]
erase pc
paint::rect poly [expr {$xa - $hl}] [expr {$rn - $hl}] [expr {$xa + $hl}] [expr {$rn + $hl}]
paint::rect locali [expr {$xa - $hl}] [expr {$rn - $hl}] [expr {$xa + $hl}] [expr {$rn + $hl}]
