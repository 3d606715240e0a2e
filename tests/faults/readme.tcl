# README's section "Planted faults", written from tests/faults/list.tcl:
#   tclsh tests/faults/readme.tcl           print the section
#   tclsh tests/faults/readme.tcl -write    write it into README.md
# (tests/faults.test.tcl holds README's section to this output)
set root [file normalize [file dirname [info script]]/../..]
namespace eval fault { variable rows }
source $root/tests/faults/list.tcl

proc section {} {
    set o {}
    lappend o "## Planted faults" ""
    lappend o "Every deliberate test bug of the project is a file in \[tests/faults/\](tests/faults/):"
    lappend o "a patch against the source tree, applied to a copy of the tree, or a script"
    lappend o "that damages a copy of a built layout, view, netlist or report.  No"
    lappend o "product script holds a fault or a switch that plants one.  Each file's"
    lappend o "first lines say that it is a deliberate test bug, what it damages and what"
    lappend o "must catch it; \[tests/faults/list.tcl\](tests/faults/list.tcl) is the fixed"
    lappend o "list, and \`make test\` runs every row on every landing (the test named"
    lappend o "plants it with \`fault::plant\` and asserts the catch).  This table is written"
    lappend o "by \`tclsh tests/faults/readme.tcl -write\` from that list."
    lappend o ""
    lappend o "| fault | file | planted into (always a copy) | must be caught by | test |"
    lappend o "|---|---|---|---|---|"
    dict for {name r} $fault::rows {
        lappend o "| $name | [dict get $r file] | [dict get $r into] | [dict get $r check] | [dict get $r test] |"
    }
    lappend o ""
    return [join $o "\n"]
}

if {[lindex $argv 0] eq "-write"} {
    set p $root/README.md
    set f [open $p]; set t [read $f]; close $f
    set a [string first "\n## Planted faults\n" $t]
    if {$a < 0} { puts stderr "ERROR: tests/faults/readme.tcl: $p has no section '## Planted faults'"; exit 1 }
    set b [string first "\n## " $t [expr {$a + 5}]]
    if {$b < 0} { set b [string length $t] }
    set t [string replace $t [expr {$a + 1}] $b "[section]\n"]
    set f [open $p w]; puts -nonewline $f $t; close $f
    puts "README.md: section Planted faults, [dict size $fault::rows] faults"
} else {
    puts -nonewline [section]
}
