# SHORTFALLS.md: the list of figures not yet met, one row per goal and
# subject, from the goals of reports/goals.tcl evaluated on build/.
#   tclsh reports/shortfalls.tcl [-check] > SHORTFALLS.md
# -check: write nothing; print the rows and exit 1 when the list holds any
# (what `make release` runs).

set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/reports/goals.tcl

set check [expr {"-check" in $argv}]
set rows {}
set nmet 0
foreach {id figure goal cmd body} $goals::G {
    if {[catch {apply [list {} $body goals]} got]} {
        lappend rows [list $id $figure $goal "not measured: $got" "-" $cmd]
        continue
    }
    foreach r $got {
        lassign $r subject measured met
        if {$met} { incr nmet; continue }
        lappend rows [list $id $figure $goal $measured $subject $cmd]
    }
}

if {$check} {
    foreach r $rows {
        lassign $r id figure goal measured subject cmd
        puts "not met: $id $subject: $figure: goal $goal, measured $measured ($cmd)"
    }
    puts "[llength $rows] figures not yet met"
    exit [expr {[llength $rows] > 0}]
}

puts "# Figures not yet met"
puts ""
puts "Written by \`reports/shortfalls.tcl\` (\`make shortfalls\`) from the goals in \`reports/goals.tcl\`,"
puts "each evaluated on this checkout's measurements under \`build/\`. One row per goal and cell not met;"
puts "\`.ci/run\` prints this list, and \`make release\` refuses while it holds a row."
puts ""
puts "[llength $rows] rows; $nmet goal checks met."
puts ""
puts "| goal | figure | cell | goal | measured | command |"
puts "|---|---|---|---|---|---|"
foreach r $rows {
    lassign $r id figure goal measured subject cmd
    puts "| $id | $figure | $subject | $goal | $measured | `$cmd` |"
}
