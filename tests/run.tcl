# The test runner: sources every tests/*.test.tcl, runs each test, prints one
# line per test and ends with "N passed, N failed" (the line CI reads).
#   tclsh tests/run.tcl [pattern]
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

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
cd $root
foreach f [lsort [glob -nocomplain $root/tests/*.test.tcl]] { source $f }

set pass 0; set fail 0
set t00 [tpl::ms]
foreach {name body} $t::tests {
    if {![string match $pattern $name]} continue
    set t0 [tpl::ms]
    if {[catch {uplevel #0 $body} err]} {
        incr fail
        puts "FAIL $name ([expr {([tpl::ms] - $t0) / 1000.0}] s): $err"
    } else {
        incr pass
        puts "PASS $name ([expr {([tpl::ms] - $t0) / 1000.0}] s)"
    }
    flush stdout
}
puts "tests took [expr {([tpl::ms] - $t00) / 1000.0}] s"
file mkdir $build/tests
set f [open $build/tests/summary.txt w]; puts $f "$pass passed, $fail failed"; close $f
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
