# Deliberate test bug: one number halved, planted into a copy of a Liberty
# file: the cell_rise entry of one cell at slew index 2, load index 2 (a
# corner of the cell the low check point falls in).  Argument: the cell.
# Must be caught by the re-simulation of the Liberty (char/libcheck.tcl,
# libcheck::compare), naming that cell's cell_rise and nothing else.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set t [text::read]
set a [string first "cell (\"$cell\")" $t]
if {$a < 0} { text::fail "no Liberty cell $cell" }
set b [string first "cell_rise (" $t $a]
if {$b < 0} { text::fail "cell $cell: no cell_rise" }
set v [string first "values(" $t $b]
set e [string first ");" $t $v]
set vals [string range $t $v $e]
set rows [regexp -all -inline {"[^"]*"} $vals]
set row [split [string trim [lindex $rows 2] {"}] ","]
set x [string trim [lindex $row 2]]
if {![string is double -strict $x]} { text::fail "cell $cell: cell_rise entry (2, 2) is '$x'" }
set row [lreplace $row 2 2 " [format %.6f [expr {$x / 2.0}]]"]
set row [string trimleft [join $row ","]]
set vals2 [string map [list [lindex $rows 2] "\"$row\""] $vals]
if {$vals2 eq $vals} { text::fail "cell $cell: halving changed nothing" }
text::write [string replace $t $v $e $vals2]
