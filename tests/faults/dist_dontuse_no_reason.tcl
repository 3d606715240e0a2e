# Deliberate test bug: the reason beside DONT_USE sky130_fd_sc_hs__clkbuf_*
# removed, planted into a copy of the dist folder's orfs/config.mk.
# Must be caught by the dist folder's check (dist/check.tcl on the copy):
# a DONT_USE without its reason.
source [file dirname [info script]]/text.tcl
text::args 0 ""
set t [text::read]
set n [regsub -line {^(export DONT_USE_CELLS \+= sky130_fd_sc_hs__clkbuf_\*)\s*#.*$} $t {\1} t2]
if {$n != 1} { text::fail "no DONT_USE of sky130_fd_sc_hs__clkbuf_* with a reason" }
text::write $t2
