# Deliberate test bug: the lvtn band left whole over the nfet half of a
# cell that has standard-Vt nfets beside lvt ones (what the band's split,
# paint::lvtn_hint, prevents), planted into a copy of the cell.  The mask
# hint then makes every nfet channel an lvt device in the GDS while the
# extraction and LVS still see nfet_01v8.
# Must be caught by checks/vt.tcl (nfet channels under lvtn).
select top cell
set bb [box values]
set ins [tpl::get platform lvtn_inset]
property MASKHINTS_LVTN "${ins}um [tpl::get platform lvtn_y1]um [expr {[lindex $bb 2] * [tpl::grid]}]um [tpl::get plan lvtn_y2]um"
