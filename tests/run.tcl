# The test runner: sources every tests/*.test.tcl, runs each test, prints one
# line per test and ends with "N passed, N failed" (the line CI reads).
#   tclsh tests/run.tcl [-j N] [pattern]
# -j N: N worker processes (each sources the test files and runs the tests
# the runner hands it, one at a time, in file order, the next to whichever
# worker is free); a test's lines are printed with its result, in the order
# the results come.  Tests share no state but the files they read, and
# each writes only its own scratch folder (t::scratch).
# A test file calls:  test <name> { body }
# The body fails by raising an error (its message is printed); anything else
# passes.  Helpers: t::sh (run a command, return its output, fail on a
# non-zero exit unless -status is given), t::read, t::assert.

set root [file normalize [file dirname [info script]]/..]
set build $root/build
set ::env(TS_ROOT) $root
source $root/tech/template.tcl
source $root/gen/cells.tcl

namespace eval t {
    variable tests {}
    variable magic "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
}

proc test {name body} {
    lappend t::tests $name $body
}

# t::sh ?-status var? cmd args...: run in the project root
proc t::sh {args} {
    set svar ""
    if {[lindex $args 0] eq "-status"} {
        set svar [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set code [catch {exec {*}$args 2>@1} out opts]
    set st 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set st [lindex $ec 2] } else { set st 1 }
    }
    if {$svar ne ""} {
        upvar 1 $svar s
        set s $st
    } elseif {$st != 0} {
        error "command failed ($st): [join $args { }]\n[string range $out end-2000 end]"
    }
    return $out
}

proc t::read {path} {
    set f [open $path]; set x [::read $f]; close $f; return $x
}

proc t::assert {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error $msg }
}

# a scratch directory under build/tests, made new
proc t::scratch {name} {
    set d $::build/tests/$name
    file delete -force $d
    file mkdir $d
    return $d
}

set jobs 1
set worker 0
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "ERROR: tests/run.tcl: -j '$jobs' is not a whole number >= 1"
        exit 2
    }
} elseif {[lindex $argv 0] eq "-worker"} {
    set worker 1
    set argv [lrange $argv 1 end]
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
cd $root
foreach f [lsort [glob -nocomplain $root/tests/*.test.tcl]] { source $f }

# run one test: {PASS|FAIL seconds message}
proc t::run1 {name} {
    set body [dict get $t::tests $name]
    set t0 [tpl::ms]
    set st PASS
    if {[catch {uplevel #0 $body} err]} { set st FAIL } else { set err "" }
    return [list $st [expr {([tpl::ms] - $t0) / 1000.0}] $err]
}
proc t::line {name r} {
    lassign $r st secs err
    return [expr {$st eq "PASS" ? "PASS $name ($secs s)" : "FAIL $name ($secs s): $err"}]
}

# a worker: test names on stdin, each result on stdout after the test's own
# lines, marked by a leading \u0001
# (in procs: a test body runs at the global level, and its variables must
# not change the name the result is printed under)
proc t::worker {} {
    fconfigure stdout -buffering line
    while {[gets stdin name] >= 0} {
        # one line a result: a message's own line breaks would split it
        set r [lmap x [t::run1 $name] {string map {"\n" " / "} $x}]
        puts "\u0001[list $name {*}$r]"
    }
}
if {$worker} {
    t::worker
    exit 0
}

set names {}
foreach {name body} $t::tests {
    if {[string match $pattern $name]} { lappend names $name }
}
set pass 0; set fail 0
set t00 [tpl::ms]
proc t::count {r} {
    if {[lindex $r 0] eq "PASS"} { incr ::pass } else { incr ::fail }
}
proc t::serial {names} {
    foreach name $names {
        set r [t::run1 $name]
        t::count $r
        puts [t::line $name $r]
        flush stdout
    }
}
if {$jobs == 1} {
    t::serial $names
} else {
    # the workers, fed one test at a time
    namespace eval t { variable queue {}; variable busy 0; variable out }
    set t::queue $names
    proc t::feed {ch} {
        if {![llength $t::queue]} { chan close $ch write; return }
        puts $ch [lindex $t::queue 0]
        flush $ch
        set t::queue [lrange $t::queue 1 end]
    }
    proc t::readable {ch} {
        if {[gets $ch line] < 0} {
            if {[eof $ch]} {
                fconfigure $ch -blocking 1
                if {[catch {close $ch} err]} { puts stderr "tests/run.tcl: a worker ended: $err" }
                incr t::busy -1
            }
            return
        }
        if {[string index $line 0] eq "\u0001"} {
            set r [string range $line 1 end]
            set name [lindex $r 0]
            foreach l $t::out($ch) { puts $l }
            set t::out($ch) {}
            t::count [lrange $r 1 end]
            puts [t::line $name [lrange $r 1 end]]
            flush stdout
            t::feed $ch
        } else {
            lappend t::out($ch) $line
        }
    }
    for {set i 0} {$i < min($jobs, max([llength $names], 1))} {incr i} {
        set ch [open "|[list [info nameofexecutable] [info script] -worker] 2>@stderr" r+]
        fconfigure $ch -buffering line -blocking 0
        set t::out($ch) {}
        incr t::busy
        fileevent $ch readable [list t::readable $ch]
        t::feed $ch
    }
    while {$t::busy > 0} { vwait t::busy }
    # a test a worker took but never answered (it died) fails
    set seen [expr {$pass + $fail}]
    if {$seen < [llength $names]} {
        incr fail [expr {[llength $names] - $seen}]
        puts "FAIL [expr {[llength $names] - $seen}] tests: a worker ended before it answered"
    }
}
puts "tests took [expr {([tpl::ms] - $t00) / 1000.0}] s"
file mkdir $build/tests
set f [open $build/tests/summary.txt w]; puts $f "$pass passed, $fail failed"; close $f
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
