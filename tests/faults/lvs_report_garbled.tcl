# Deliberate test bug: netgen's LVS report of one cell garbled, planted into
# a copy: every byte of its middle third XORed with 0x5a (its start and its
# final result left as netgen wrote them).  No arguments.
# Must be caught by the LVS verdict (lvslib::report, checks/lvsjudge.tcl):
# lines of no form netgen writes, so the cell fails although the report
# still ends with "Circuits match uniquely".
source [file dirname [info script]]/text.tcl
text::args 0 ""
set f [open $::text::in rb]; set t [read $f]; close $f
set n [string length $t]
if {$n < 200} { text::fail "too short to be a netgen report" }
binary scan $t c* bytes
set a [expr {$n / 3}]
set b [expr {2 * $n / 3}]
for {set i $a} {$i < $b} {incr i} { lset bytes $i [expr {[lindex $bytes $i] ^ 0x5a}] }
file mkdir [file dirname $::text::out]
set f [open $::text::out wb]; puts -nonewline $f [binary format c* $bytes]; close $f
puts "planted [file tail $::argv0] -> $::text::out"
