# reports/signoff.md: the record of `make signoff`, written from its runs
# under build/: each cell's function verdict at every corner outside CI
# (sim/postlayout.tcl), its Liberty re-simulation at every Liberty corner
# outside CI (char/libcheck.tcl, build/signoff/libcheck), the converters'
# input drive (sim/lsdrive.tcl), and every cell's digest of its inputs
# (checks/signoff.tcl, which every landing recomputes).  Writes the
# Markdown to stdout.
#   tclsh reports/signoff.tcl > reports/signoff.md
# The line "Run: ..." names the run (date, commit); the rest follows from
# the inputs alone, so a rerun on the same inputs writes the same tables.

set root [file normalize [file dirname [info script]]/..]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
foreach f {tech/template.tcl gen/cells.tcl char/corners.tcl sim/function.tcl checks/signoff.tcl} { source $root/$f }

proc fail {msg} { puts stderr "ERROR: reports/signoff.tcl: $msg"; exit 1 }
proc res_of {path {var res}} {
    if {![file exists $path]} { fail "$path missing (make signoff)" }
    source $path
    return [set $var]
}

if {[catch {signoff::digests $build} dg]} { fail $dg }

# the function verdicts at the corners outside CI, per kind
set fcorners [corners::checks_in signoff]
set verdict [dict create]
set failrows {}
foreach kind {row ls} {
    foreach k [corners::checks_in signoff $kind] {
        set kn [corners::short $k]
        set p $build/sim/${kind}cells.$kn.check.txt
        if {![file exists $p]} { fail "$p missing (make signoff)" }
        set f [open $p]; set lines [split [string trim [read $f]] "\n"]; close $f
        set res [res_of $build/sim/${kind}cells.$kn.tcl]
        set got [dict create]
        foreach l $lines {
            if {![regexp {^(\S+) (\S+) (PASS|FAIL)\s*(.*)$} $l -> c kk v why] || $kk ne $kn} { fail "$p: unparsed line '$l'" }
            dict set got $c [list $v $why]
        }
        foreach c [cells::names $kind] {
            if {![corners::checks_cell $k $c]} continue
            if {![dict exists $got $c]} { fail "$p: no verdict of $c" }
            lassign [dict get $got $c] v why
            dict set verdict "$c $k" $v
            if {$v eq "FAIL"} {
                set g [dict get $res $c 10]
                set vdd [corners::get $k vdd]
                set sw [expr {[dict get $g vmin] eq "" ? "no swing" : [format "%.3f..%.3f V of %.2f V" [dict get $g vmin] [dict get $g vmax] $vdd]}]
                lappend failrows [list $c $k $sw [string trim [lindex [split $why ";"] 0]]]
            }
        }
    }
}

# the Liberty re-simulation at the Liberty corners outside CI
set lcorners [corners::extra]
set rows [res_of $build/signoff/libcheck/errors.tcl]
set worst [dict create]
set arcw [dict create]
foreach r $rows {
    lassign $r k c key pt tbl sm err
    if {$k ni $lcorners} { fail "build/signoff/libcheck/errors.tcl: corner $k is not a Liberty corner outside CI" }
    if {![dict exists $worst "$c $k"] || $err > [dict get $worst "$c $k"]} { dict set worst "$c $k" $err }
    if {![dict exists $arcw "$c $k $key"] || $err > [lindex [dict get $arcw "$c $k $key"] 0]} { dict set arcw "$c $k $key" [list $err $pt] }
}
foreach k $lcorners {
    foreach c [corners::cells $k] {
        foreach a $signoff::arcs {
            if {![dict exists $arcw "$c $k $a"]} { fail "build/signoff/libcheck/errors.tcl: no $a of $c at $k" }
        }
    }
}

# the input drive study at tt and ss
set drive {}
foreach k {tt ss} {
    set r [res_of $build/sim/lsdrive.$k.tcl]
    foreach c [cells::names ls] {
        if {![dict exists $r $c trimsizer__inv_1]} { fail "$build/sim/lsdrive.$k.tcl: no $c driven by trimsizer__inv_1" }
        set g [dict get $r $c trimsizer__inv_1]
        set v [expr {[dict get $g ok] ? "PASS" : "FAIL"}]
        set lo [expr {[dict get $g lo] eq "" ? "-" : [format %.2f [dict get $g lo]]}]
        set hi [expr {[dict get $g hi] eq "" ? "-" : [format %.2f [dict get $g hi]]}]
        lappend drive [list $c $k $v $lo $hi]
    }
}

# the run
set head ""
if {![catch {exec git -C $root rev-parse --short=12 HEAD} h]} {
    set head $h
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && [string trim $st] ne ""} { append head " with uncommitted changes" }
}

puts "# Sign-off"
puts ""
puts "Written by \`reports/signoff.tcl\` (\`make signoff\`) from what every landing leaves out: the"
puts "function check at every corner of \`char/corners.tcl\` outside CI, the characterisation of the"
puts "Liberty corners outside CI (committed in \`lib/\`) and their re-simulation, the converters'"
puts "input drive (\`sim/lsdrive.tcl\`) and the VDDL sweep (\`reports/vddl.md\`). Every landing"
puts "recomputes the digests below from its own build (\`tclsh checks/signoff.tcl check\`) and"
puts "fails, naming the cell and what changed, where one differs from this record: rerun"
puts "\`make signoff\` and commit what it writes."
puts ""
puts "Run: \`make signoff\`, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1], commit $head."
puts ""
puts -nonewline [signoff::digest_tables $dg]
puts ""
puts -nonewline [signoff::output_table]
puts ""
puts "## Function check"
puts ""
puts "Function and full swing after extraction (\`sim/postlayout.tcl\`, 5 and 10 fF) at each corner outside"
puts "CI; \`-\`: the corner does not hold the cell. CI runs tt and ss (and ss at -40 C for converters)."
puts ""
puts "| cell | [join $fcorners { | }] |"
puts "|---|[string repeat ---| [llength $fcorners]]"
foreach c [cells::names] {
    set l {}
    foreach k $fcorners { lappend l [expr {[dict exists $verdict "$c $k"] ? [dict get $verdict "$c $k"] : "-"}] }
    puts "| $c | [join $l { | }] |"
}
puts ""
puts "## Function check failures"
puts ""
puts "| cell | corner | swing at 10 fF | reason |"
puts "|---|---|---|---|"
foreach r $failrows { puts "| [join $r { | }] |" }
puts ""
puts "## Liberty re-simulation"
puts ""
puts "The worst error (%) of the committed Liberty against the bench's re-simulation at three points off the"
puts "index, over the arcs [join $signoff::arcs {, }] (\`char/libcheck.tcl\`; the tests' limit"
puts "is 10 %, the goal 3 %); \`-\`: the corner's Liberty does not hold the cell."
puts ""
puts "| cell | [join $lcorners { | }] |"
puts "|---|[string repeat ---| [llength $lcorners]]"
foreach c [cells::names] {
    set l {}
    foreach k $lcorners { lappend l [expr {[dict exists $worst "$c $k"] ? [format %.1f [expr {100 * [dict get $worst "$c $k"]}]] : "-"}] }
    puts "| $c | [join $l { | }] |"
}
puts ""
puts "## Liberty arcs outside the goal"
puts ""
puts "| cell | corner | arc | error % | point |"
puts "|---|---|---|---|---|"
foreach c [cells::names] {
    foreach k $lcorners {
        foreach a $signoff::arcs {
            if {![dict exists $arcw "$c $k $a"]} continue
            lassign [dict get $arcw "$c $k $a"] err pt
            if {$err > 0.03} { puts "| $c | $k | $a | [format %.1f [expr {100 * $err}]] | $pt |" }
        }
    }
}
puts ""
puts "## Input drive"
puts ""
puts "Each converter's input driven by \`trimsizer__inv_1\` at 1.26 V, 10 fF on X (\`sim/lsdrive.tcl\`): X with"
puts "full swing (within 5 % of the rails)."
puts ""
puts "| cell | corner | verdict | X with A low (V) | X with A high (V) |"
puts "|---|---|---|---|---|"
foreach r $drive { puts "| [join $r { | }] |" }
