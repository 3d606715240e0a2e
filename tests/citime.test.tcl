# The goal ci_time (reports/goals.tcl goals::citime) on copies of the
# committed record reports/citime.md: its first column must be a run held to
# two cores, every stage and test passing, within 2400 s.  Just inside and
# just past the limit; a failed test; a failed stage; a run on more cores;
# a missing, empty, cut or garbled record: each is judged, none passes by
# default.

namespace eval ci_t {}

# judge each {name text} with goals::citime in one tclsh: dict name {code result}
proc ci_t::judge {cases} {
    set d [t::scratch citime]
    set files {}
    foreach {n text} $cases {
        if {$text ne "<none>"} { set f [open $d/$n.md w]; puts -nonewline $f $text; close $f }
        lappend files $n $d/$n.md
    }
    set f [open $d/judge.tcl w]
    puts $f "set root [list $::root]; set build [list $::build]"
    puts $f {source $root/tech/template.tcl; source $root/gen/cells.tcl; source $root/reports/goals.tcl}
    puts $f {foreach {n p} $argv { set c [catch {goals::citime $p} r]; puts [list $n $c $r] }}
    close $f
    set out [t::sh tclsh $d/judge.tcl {*}$files]
    set r [dict create]
    foreach l [split [string trim $out] "\n"] { dict set r [lindex $l 0] [lrange $l 1 2] }
    return $r
}

test ci_time_judges_the_first_run_of_the_record {
    set rec [t::read $root/reports/citime.md]
    set d [t::scratch citime_faults]
    # the controls: the record as committed and a run of exactly the limit
    # (written by the faults' own script, tests/faults/citime_record.tcl,
    # with the value at the limit: no fault)
    t::sh tclsh $root/tests/faults/citime_record.tcl $root/reports/citime.md $d/at_limit.md {.ci/run wall time} "2400 s (40.0 min)"
    set cases [list committed $rec at_limit [t::read $d/at_limit.md] empty "" none <none>]
    # the planted faults
    foreach {n f} {past ci_past one_test_failed ci_test_failed stage_failed ci_stage_failed
                   eight_cores ci_eight_cores two_of_eight ci_two_of_eight no_tests ci_no_tests
                   garbled_time ci_garbled_time garbled_results ci_garbled_results cut ci_cut} {
        fault::plant $f $d/$n.md -in $root/reports/citime.md
        lappend cases $n [t::read $d/$n.md]
    }
    set r [ci_t::judge $cases]
    # met: the committed record and a run of exactly the limit
    foreach n {committed at_limit} {
        lassign [dict get $r $n] code res
        t::assert {$code == 0 && [lindex $res 0 2] == 1} "$n: not met: $res"
    }
    # judged and not met
    foreach {n why} {past "40.0 min (2401 s)" one_test_failed "1 tests failed" stage_failed "stage views failed"} {
        lassign [dict get $r $n] code res
        t::assert {$code == 0 && [lindex $res 0 2] == 0} "$n: met or not judged: $res"
        t::assert {[string match "*$why*" [lindex $res 0 1]]} "$n: the measured text does not say '$why': [lindex $res 0 1]"
    }
    # not measured: the goal is listed, never met
    foreach {n why} {eight_cores "not held to two cores" two_of_eight "not held to two cores" no_tests "no test passed"
            garbled_time "unparsed .ci/run wall time" garbled_results "unparsed test results"
            cut "no row '.ci/run wall time'" empty "is empty" none "missing"} {
        lassign [dict get $r $n] code res
        t::assert {$code == 1 && [string match "*$why*" $res]} "$n: not refused with '$why': $code $res"
    }
}

# the goal reads the record through the list of figures not yet met: a
# record just past the limit is a row
test ci_time_past_the_limit_is_a_row_of_the_list {
    set d [t::scratch citime_list]
    fault::plant ci_past $d/citime.md -in $root/reports/citime.md
    set out [t::sh -status st env TS_CITIME=$d/citime.md tclsh reports/shortfalls.tcl -check]
    t::assert {[regexp -line {^not met: ci_time -: .*measured 40\.0 min \(2401 s\)} $out]} "a run of 2401 s is not a row:\n[string range $out end-1500 end]"
}
