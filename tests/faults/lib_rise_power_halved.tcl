# Deliberate test bug: one output arc's rise_power halved, planted into a
# copy of a Liberty file: every value of the first rise_power table (the
# VPWR group) of the cell's output pin.  Argument: the cell.
# Must be caught by the chain test (sim/chain.tcl): the chain's cell under
# its simulated energy, past the 3 % limit.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
lassign [text::lib_cell $t $cell] ca cb
set ip [string first "internal_power ()" $t $ca]
if {$ip < 0 || $ip > $cb} { text::fail "cell $cell: no internal_power group" }
set g [string first "related_pg_pin : \"VPWR\"" $t $ip]
if {$g < 0 || $g > [text::group_end $t $ip]} { text::fail "cell $cell: its first internal_power group is not VPWR's" }
set r [string first "rise_power (" $t $ip]
set v [string first "values(" $t $r]
set e [string first ");" $t $v]
if {$r < 0 || $e > [text::group_end $t $ip]} { text::fail "cell $cell: no rise_power values in its VPWR group" }
set vals [string range $t $v $e]
set new [regsub -all -- {-?[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 / 2.0}]]}]
set new [subst -nobackslashes -novariables $new]
if {$new eq $vals} { text::fail "cell $cell: halving changed nothing" }
text::write [string replace $t $v $e $new]
