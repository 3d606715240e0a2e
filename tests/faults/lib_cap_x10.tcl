# Deliberate test bug: one cell's input pin capacitance (and its rise and
# fall capacitance) times 10, planted into a copy of a Liberty file.
# Argument: the cell (its first pin group is the input).
# Must be caught by the re-simulation of the Liberty (char/libcheck.tcl,
# libcheck::compare): the cell's capacitance differs from the bench's.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
lassign [text::lib_cell $t $cell] a b
set body [string range $t $a $b]
if {![regexp -indices {\n\s*pin \(} $body m]} { text::fail "cell $cell: no pin group" }
set pa [expr {[lindex $m 0] + 1}]
set pe [text::group_end $body $pa]
set pin [string range $body $pa $pe]
set n 0
foreach k {capacitance rise_capacitance fall_capacitance} {
    if {[regexp -indices "\n\\s*$k : (\[0-9.eE+-\]+);" $pin -> r]} {
        set v [string range $pin {*}$r]
        set pin [string replace $pin {*}$r [format %.7f [expr {10.0 * $v}]]]
        incr n
    }
}
if {!$n} { text::fail "cell $cell: no capacitance on the input pin" }
set body [string replace $body $pa $pe $pin]
text::write [string replace $t $a $b $body]
