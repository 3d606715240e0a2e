# Count the violations in a KLayout report database (.lyrdb).
#   tclsh checks/lyrdb.tcl <report.lyrdb> <summary.txt>
# summary: "total N" then one line per rule "<rule> <count> <cells>".
# Exit status 1 when N > 0, 2 when the report is missing or holds no rule
# categories (a run with every rule group off proves nothing).

lassign $argv rdb sum
if {![file exists $rdb]} {
    puts stderr "ERROR: $rdb: no KLayout report (did the deck run?)"
    exit 2
}
set f [open $rdb]; set text [read $f]; close $f
# rule categories the deck defined: a run with no rule group on has none
set ncat [llength [regexp -all -inline {<category>\s*<name>} $text]]
set counts [dict create]
set cells [dict create]
foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $text] {
    regexp {<category>'?([^<']*)'?</category>} $body -> cat
    regexp {<cell>([^<]*)</cell>} $body -> cell
    dict incr counts $cat
    dict set cells $cat $cell 1
}
set total 0
dict for {k v} $counts { incr total $v }
set o [open $sum w]
puts $o "total $total"
puts $o "categories $ncat"
dict for {k v} $counts { puts $o "$k $v [dict keys [dict get $cells $k]]" }
close $o
if {$ncat < 50} {
    puts stderr "ERROR: $rdb defines only $ncat rule categories: were the rule groups (feol, beol, offgrid) switched on?"
    exit 2
}
puts "klayout drc: $total violations ($ncat rules checked)"
exit [expr {$total > 0}]
