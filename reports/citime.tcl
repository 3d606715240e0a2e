# reports/citime.md: how long the proof of a landing took, from the output
# of `.ci/run` (`make test`) captured on a clean clone: the run (commit,
# date, cores), the time each stage of the flow ended, the tests, the total.
# Writes the Markdown to stdout; every log is one column.
#   tclsh reports/citime.tcl <label>=<log> ...
#   e.g. tclsh reports/citime.tcl "2 cores"=build/ci2.log "8 cores"=build/ci8.log > reports/citime.md
# The first log is the one the goal ci_time reads (reports/goals.tcl): it
# must be a run held to two cores.  A log without the lines this script
# reads is refused, naming the file and the line missing.

set root [file normalize [file dirname [info script]]/..]
if {![llength $argv]} { puts stderr "usage: tclsh reports/citime.tcl <label>=<log> ..."; exit 2 }

set cols {}
foreach a $argv {
    if {![regexp {^([^=]+)=(.+)$} $a -> label path]} { puts stderr "ERROR: reports/citime.tcl: '$a' is not <label>=<log>"; exit 2 }
    if {![file exists $path]} { puts stderr "ERROR: reports/citime.tcl: $path missing"; exit 1 }
    set f [open $path]; set text [read $f]; close $f
    set r [dict create label $label]
    foreach {key re} {
        jobs   {(?n)^make test: (\d+) parallel jobs \(nproc (\d+)\)$}
        run    {(?n)^make test: commit (\S+)( with uncommitted changes)?, started (.+)$}
        wall   {(?n)^ci wall time: (\d+) s$}
        counts {(?n)^(\d+) passed, (\d+) failed$}
    } {
        # the last such line (.ci/run's own summary comes after the runner's)
        set all [regexp -all -inline $re $text]
        if {![llength $all]} { puts stderr "ERROR: reports/citime.tcl: $path: no line '$re'"; exit 1 }
        set g [lindex [regexp -about $re] 0]
        lassign [lrange $all end-$g end] m a b c
        dict set r $key [list $a $b $c]
    }
    if {![regexp {(?s)stage ended at [^\n]*\n(.*?)\n\S} "$text\nX" -> block]} { puts stderr "ERROR: reports/citime.tcl: $path: no stage table"; exit 1 }
    set st [dict create]
    foreach l [split $block "\n"] {
        if {[regexp {^\s+(\S+)\s+([0-9.]+)(.*)$} $l -> s t rest]} { dict set st $s [list $t [string trim $rest]] }
    }
    foreach s {flow tests total} { if {![dict exists $st $s]} { puts stderr "ERROR: reports/citime.tcl: $path: no '$s' in the stage table"; exit 1 } }
    dict set r stages $st
    lappend cols $r
}

proc min1 {s} { return [format %.1f [expr {$s / 60.0}]] }
puts "# CI time"
puts ""
puts "Written by \`reports/citime.tcl\` from the output of \`.ci/run\` on a clean clone with an empty HOME"
puts "(\`HOME=\$(mktemp -d) CI=true taskset -c <cores> bash .ci/run\`), one column per run. The quick"
puts "stages of the flow run one by one, the long ones in one \`make -k\` (they overlap): each row is the"
puts "time the stage ended, from the start of the flow; the tests run after it. The goal \`ci_time\` reads"
puts "the first column: the request's limit is 60 minutes on two cores, this project's 40 (a third kept"
puts "for the cells still to come)."
puts ""
puts "| | [join [lmap c $cols {dict get $c label}] { | }] |"
puts "|---|[string repeat ---| [llength $cols]]"
puts "| commit | [join [lmap c $cols {string cat [string range [lindex [dict get $c run] 0] 0 11] [expr {[lindex [dict get $c run] 1] ne "" ? " (uncommitted changes)" : ""}]}] { | }] |"
puts "| started | [join [lmap c $cols {lindex [dict get $c run] 2}] { | }] |"
puts "| parallel jobs (nproc) | [join [lmap c $cols {string cat [lindex [dict get $c jobs] 0] " ([lindex [dict get $c jobs] 1])"}] { | }] |"
set names {}
foreach c $cols { dict for {s v} [dict get $c stages] { if {$s ni $names && $s ni {flow tests total}} { lappend names $s } } }
foreach s $names {
    set row {}
    foreach c $cols {
        set st [dict get $c stages]
        lappend row [expr {[dict exists $st $s] ? "[lindex [dict get $st $s] 0] s[expr {[lindex [dict get $st $s] 1] ne "" ? " [lindex [dict get $st $s] 1]" : ""}]" : "-"}]
    }
    puts "| $s ended at | [join $row { | }] |"
}
foreach s {flow tests total} {
    puts "| $s | [join [lmap c $cols {set t [lindex [dict get [dict get $c stages] $s] 0]; string cat "$t s ([min1 $t] min)"}] { | }] |"
}
puts "| .ci/run wall time | [join [lmap c $cols {set t [lindex [dict get $c wall] 0]; string cat "$t s ([min1 $t] min)"}] { | }] |"
puts "| test results | [join [lmap c $cols {string cat [lindex [dict get $c counts] 0] " passed, " [lindex [dict get $c counts] 1] " failed"}] { | }] |"
