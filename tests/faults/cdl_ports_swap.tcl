# Deliberate test bug: two ports exchanged in the .SUBCKT line of one cell,
# planted into a copy of a CDL file (a cell's cdl/<cell>.cdl, or the dist
# folder's cdl/trimsizer.cdl).  Arguments: the subcircuit and the two ports.
# netgen pairs pins by name, so its report still says the circuits match;
# a netlist that instantiates the cell by position connects the two the
# wrong way round.  Must be caught by the port-order rule of LVS
# (lvslib::port_order: checks/lvsjudge.tcl, block/lvs.tcl, dist/check.tcl),
# naming the cell and both orders.
source [file dirname [info script]]/text.tcl
lassign [text::args 3 {SUBCKT PORT1 PORT2}] cell p1 p2
set t [text::read]
if {![regexp -nocase -line -indices "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ix]} { text::fail "no .SUBCKT $cell" }
set ports [regexp -all -inline {\S+} [string range $t {*}$ix]]
set i1 [lsearch -exact $ports $p1]
set i2 [lsearch -exact $ports $p2]
if {$i1 < 0 || $i2 < 0} { text::fail ".SUBCKT $cell has no port $p1 or $p2: ($ports)" }
set ports [lreplace [lreplace $ports $i1 $i1 $p2] $i2 $i2 $p1]
text::write [string replace $t {*}$ix [join $ports " "]]
