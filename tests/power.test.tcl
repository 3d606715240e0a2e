# Power: the Liberty's power tables as a flow adds them up.  Input pins
# carry no internal_power; every output pin one internal_power group per
# supply (VPWR; a converter's VDDL too).  The chain test (sim/chain.tcl,
# run by `make sim`) catches each planted Liberty fault of
# tests/faults/list.tcl for its own reason, against the simulation of this
# build (OpenSTA again on a damaged copy of the committed Liberty, the
# verdicts of every other chain unchanged), beside the clean copy through
# the same path; README's power section quotes reports/power.md.

source $root/tests/faults/plant.tcl
source $root/char/libread.tcl
source $root/sim/chain.tcl

namespace eval pw {}

# OpenSTA and the verdicts on a copy of the committed tt Liberty (fault
# planted unless name is ""), against this build's simulation; returns
# the verdict rows
proc pw::rows {name tag} {
    set k tt_025C_1v80
    set d [t::scratch power_${tag}_[expr {$name eq "" ? "control" : "fault"}]]
    file mkdir $d/lib
    foreach p [glob $::root/lib/trimsizer__*.lib] { file copy -force $p $d/lib/ }
    if {$name ne ""} { fault::plant $name $d/lib/trimsizer__$k.lib -in $::root/lib/trimsizer__$k.lib }
    set res $::build/sim/chain/$k.tcl
    if {![file exists $res]} { error "$res missing (make sim)" }
    t::sh tclsh $::root/sim/chain.tcl -sta $res -libdir $d/lib -out $d/chain.tcl
    set f [open $d/chain.tcl]; set t [read $f]; close $f
    return [apply {{t} { eval $t; return $rows }} $t]
}
# the row of chain n, item it
proc pw::row {rows n it} {
    foreach r $rows { if {[lindex $r 0] eq $n && [lindex $r 1] eq $it} { return $r } }
    error "no verdict of chain $n $it"
}
# a fault must fail chain n's item it with an error of sign sg (+1 / -1),
# pass it in the control, and leave every verdict of the other chains as
# the control has it
proc pw::caught {name n it sg {badv ""}} {
    if {$badv ne ""} { upvar 1 $badv bad }
    set ctl [rows "" $name]
    set bad [rows $name $name]
    lassign [row $ctl $n $it] - - es et err lim ok
    t::assert {$ok} "control: chain $n $it is outside its limit without the fault ([format %+.2f [expr {$err * 100}]] %)"
    lassign [row $bad $n $it] - - es et err lim ok
    t::assert {!$ok && $sg * $err > $lim} "fault $name: chain $n $it [format %+.2f [expr {$err * 100}]] % (OpenSTA $et fJ, simulated $es fJ), not past its limit on the [expr {$sg > 0 ? "high" : "low"}] side"
    foreach c $ctl b $bad {
        if {[lindex $c 0] eq $n} continue
        t::assert {[lindex $c 6] == [lindex $b 6]} "fault $name in chain $n changed the verdict of [lrange $b 0 1]"
    }
    return [chain::failures $bad]
}

test power_chain_catches_input_pin_internal_power_as_written_before {
    set f [pw::caught lib_input_power inv cell 1]
    t::assert {[lsearch -regexp $f {^chain inv cell: }] >= 0} "no failure line names the inv chain's cell:\n[join $f \n]"
}

test power_chain_catches_one_rise_power_halved {
    set f [pw::caught lib_rise_power_halved buf cell -1]
    t::assert {[lsearch -regexp $f {^chain buf cell: }] >= 0} "no failure line names the buf chain's cell:\n[join $f \n]"
}

test power_chain_catches_a_converters_vddl_energy_booked_to_vpwr {
    set f [pw::caught lib_vddl_to_vpwr lsdcvs VDDL -1 bad]
    # its own reason: OpenSTA books nothing to VDDL
    lassign [pw::row $bad lsdcvs VDDL] - - es et
    t::assert {$et == 0 && $es > 0} "VDDL: OpenSTA $et fJ, simulated $es fJ"
    t::assert {[lsearch -regexp $f {^chain lsdcvs VDDL: }] >= 0} "no failure line names the converter's VDDL:\n[join $f \n]"
}

# every committed Liberty: no input pin carries internal_power; every
# output pin one group per supply of the cell, each naming its
# related_pg_pin
test power_liberty_tables_one_per_supply_and_none_on_inputs {
    set fails {}
    foreach p [lsort [glob $::root/lib/trimsizer__*.lib]] {
        set f [open $p]; set t [read $f]; close $f
        if {[string first "power_inp" $t] >= 0} { lappend fails "[file tail $p]: an input power template" }
        set h [libr::open $p]
        foreach c [cells::names] {
            foreach k [corners::names] {
                if {"trimsizer__$k.lib" ne [file tail $p] || ![corners::holds $k $c]} continue
                set n [libr::cell $h [corners::lib_name $c $k]]
                if {$n eq ""} { lappend fails "[file tail $p]: no cell $c"; continue }
                if {[llength [libr::groups [libr::pin $n [cells::get $c in]] internal_power]]} {
                    lappend fails "[file tail $p] $c: input pin [cells::get $c in] has internal_power"
                }
                set pgs {}
                foreach g [libr::groups [libr::pin $n [cells::get $c out]] internal_power] { lappend pgs [libr::attr $g related_pg_pin] }
                set want [expr {[cells::get $c kind] eq "ls" ? {VPWR VDDL} : {VPWR}}]
                if {[lsort $pgs] ne [lsort $want]} { lappend fails "[file tail $p] $c: output internal_power groups of {$pgs}, not {$want}" }
            }
        }
    }
    t::assert {![llength $fails]} "[llength $fails] faults, the first:\n[join [lrange $fails 0 19] \n]"
}

# the text of the Markdown section that starts with heading h, to the next
# heading of its level or the end
proc pw::section {t h} {
    set a [string first "\n$h\n" $t]
    if {$a < 0} { return "" }
    set lvl [lindex [split $h " "] 0]
    set e [string first "\n$lvl " $t [expr {$a + [string length $h] + 1}]]
    return [string range $t $a [expr {$e < 0 ? "end" : $e}]]
}

# README's power section quotes the worst figures of reports/power.md
test power_readme_quotes_the_chain_reports_worst_figures {
    set rep [t::read $::root/reports/power.md]
    set rd [t::read $::root/README.md]
    set lines [regexp -all -inline -line {^Worst, .*$} $rep]
    t::assert {[llength $lines] == 2 * [llength $chain::corners]} "reports/power.md: [llength $lines] lines of worst figures"
    set sec [pw::section $rd "## Power"]
    t::assert {$sec ne ""} "README.md has no section Power"
    foreach k $chain::corners {
        set w [regexp -all -inline -line {^Worst, .*$} [pw::section $rep "## $k"]]
        t::assert {[llength $w] == 2} "reports/power.md: section $k holds [llength $w] lines of worst figures" 
        foreach l $w {
            t::assert {[string first [string map {"Worst, " ""} $l] [string map {"\n" " "} $sec]] >= 0} "README's power section does not quote reports/power.md's $k line:\n$l"
        }
    }
}
