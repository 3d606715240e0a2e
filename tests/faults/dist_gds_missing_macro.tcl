# Deliberate test bug: one macro's cell left out of the dist folder's GDS,
# planted into a copy of gds/trimsizer.gds (rewritten by dist/gds.rb from
# the folder's GDS without that cell).  Argument: the cell.
# Must be caught by the dist folder's check (dist/check.tcl on the copy):
# no cell of that name.
source [file dirname [info script]]/text.tcl
lassign [text::args 1 CELL] cell
set root [file normalize [file dirname [info script]]/../..]
if {![file exists $text::in]} { text::fail "no such file" }
set map ""
set n 0
foreach line [split [string trim [exec klayout -b -r $root/dist/gds.rb -rd list=$text::in]] \n] {
    set c [lindex $line 0]
    if {$c eq $cell} { incr n; continue }
    append map "$c $text::in $c\n"
}
if {$n != 1} { text::fail "no cell $cell" }
file mkdir [file dirname $text::out]
set f [open $text::out.map w]; puts -nonewline $f $map; close $f
exec klayout -b -r $root/dist/gds.rb -rd map=$text::out.map -rd out=$text::out 2>@1
file delete $text::out.map
puts "planted [file tail $argv0] -> $text::out"
