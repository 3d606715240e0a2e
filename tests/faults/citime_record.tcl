# Deliberate test bug: a copy of the CI time record (reports/citime.md)
# with the first run's (the first column's) value of one row replaced, or
# (case cut) the record cut before that row.  Arguments: ROW VALUE, or
# cut ROW.  The rows (tests/faults/list.tcl) put the run just past the
# 40-minute limit, give it a failed test or stage, more cores, no tests, or
# a value no reader can parse.
# Must be caught by the goal ci_time (reports/goals.tcl goals::citime):
# judged not met, or refused as not measured.  (tests/citime.test.tcl also
# writes its must-pass control with this script: the wall time at exactly
# the limit, which is no fault.)
source [file dirname [info script]]/text.tcl
lassign [text::args 2 "ROW VALUE | cut ROW"] row value
set t [text::read]
if {$row eq "cut"} {
    set e [string first "| $value" $t]
    if {$e < 0} { text::fail "no row '$value'" }
    text::write [string range $t 0 $e-1]
    exit 0
}
set out {}
set done 0
foreach l [split $t "\n"] {
    if {!$done && [string match "| $row | *" $l]} {
        set l [join [lreplace [split $l |] 2 2 " $value "] |]
        set done 1
    }
    lappend out $l
}
if {!$done} { text::fail "no row '$row'" }
text::write [join $out "\n"]
