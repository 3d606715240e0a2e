# Deliberate test bug: every resistor at one port removed (what `extresist
# threshold` once did to VPWR of trimsizer__lsdcvs_2), planted into a copy
# of a cell's R+C extraction (build/pexrc/<cell>.spice).  Argument: the
# port.
# Must be caught by the extraction check (gen/pexcheck.tcl,
# pexcheck::check): the port is joined to none of its net's nodes.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 PORT] port
set t [text::read]
set t2 [regsub -all -line "^R\\S* ($port \\S+|\\S+ $port) .*\$" $t "*"]
if {$t2 eq $t} { text::fail "no resistor at port $port" }
text::write $t2
