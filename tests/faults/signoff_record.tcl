# Deliberate test bug: a copy of the sign-off record (reports/signoff.md)
# damaged one way, by the row's case:
#   digest CELL       CELL's pex digest changed (each hex digit shifted)
#   missing CELL      CELL's digest row removed
#   garbled CELL      a column lost from CELL's digest row
#   cut               the record cut before '## Function check'
#   verdict CELL      CELL's first PASS written 'pass'
#   input SCRIPT      a shared input's digest (SCRIPT) set to 0000000000000000
#   output FILE       the digest of an output the run wrote set to 0123456789abcdef
# Must be caught by the sign-off gate (checks/signoff.tcl check on the
# copy), naming what is damaged.
source [file dirname [info script]]/text.tcl
set a [lrange $argv 2 end]
if {[llength $a] < 1 || [llength $a] > 2} { puts stderr "usage: tclsh tests/faults/signoff_record.tcl IN OUT CASE ?ARG?"; exit 2 }
set text::in [lindex $argv 0]; set text::out [lindex $argv 1]
lassign $a case x
set t [text::read]
switch -- $case {
    digest {
        if {![regexp -line "^\\| $x \\| pex (\[0-9a-f\]{16})," $t -> s]} { text::fail "no pex digest of $x" }
        set s2 [string map {0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0} $s]
        set n [regsub -line "^(\\| $x \\| pex )$s," $t "\\1$s2," t2]
    }
    missing { set n [regsub -line "^\\| $x \\| pex .*\n" $t "" t2] }
    garbled { set n [regsub -line "^(\\| $x \\| \[^|\]*) \\| \[0-9a-f\]{16} \\|\$" $t {\1 |} t2] }
    cut {
        set e [string first "## Function check" $t]
        set n [expr {$e > 0}]
        set t2 [string range $t 0 $e-1]
    }
    verdict { set n [regsub -line "^(\\| $x \\| )PASS" $t {\1pass} t2] }
    input   { set n [regsub -line "^(\\| [string map {. \\.} $x] \\| )\[0-9a-f\]{16}" $t {\10000000000000000} t2] }
    output  { set n [regsub -line "^(\\| [string map {. \\.} $x] \\| )\[0-9a-f\]{16}" $t {\10123456789abcdef} t2] }
    default { text::fail "no case '$case'" }
}
if {!$n || $t2 eq $t} { text::fail "case $case $x: nothing to damage" }
text::write $t2
