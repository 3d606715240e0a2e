# The block flow, step by step, one line per step and a summary with the
# wall time:
#   tclsh block/run.tcl
# environment: TS_ROOT, TS_BUILD (cells from make cells: <build>/gds),
#   PDK_ROOT, FLOW_HOME
# Steps: views, route (OpenROAD), sta (OpenSTA), gds (Magic merge),
# layers (KLayout: the merged GDS's layers), magic (drc(full) flat +
# extraction), klayout (the kit deck), lvs (netgen).  A failed tool run
# stops the flow; a check that counts errors (DRC, LVS) is recorded and the
# flow goes on, so every result is in build/block/ for the report and the
# tests.  Writes build/block/steps.txt ("<step> <ok|FAIL> <seconds>") and
# exits 1 when any step failed or any check found an error.

set root [file normalize [file dirname [info script]]/..]
set env(TS_ROOT) $root
source $root/block/plan.tcl
set B [plan::build]
file mkdir $B
set pdk $env(PDK_ROOT)
set rc $pdk/sky130A/libs.tech/magic/sky130A.magicrc
set magic [list magic -dnull -noconsole -rcfile $rc]
set top [plan::get top]
# the kit deck with every rule group that applies (as the Makefile's KLFLAGS)
set kldrc $pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
set klflags {-rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2}

set t00 [clock milliseconds]
set steps {}
set failed {}

# run one step: cmd output to build/block/<name>.log; 'check' steps record
# a failure without stopping
proc step {name kind args} {
    global B steps failed t00
    set t0 [clock milliseconds]
    set log $B/$name.log
    set code [catch {exec {*}$args < /dev/null > $log 2>@1} err]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set st [expr {$code ? "FAIL" : "ok"}]
    lappend steps $name $st $dt
    set tail ""
    if {[file exists $log]} {
        set f [open $log]; set lines [split [string trimright [read $f]] "\n"]; close $f
        set tail [lindex [lsearch -all -inline -regexp $lines {^block[: ]}] end]
    }
    puts [format "block %-8s %-4s %6.1f s  %s" $name $st $dt $tail]
    flush stdout
    if {$code} {
        lappend failed $name
        if {$kind eq "tool"} {
            puts "block: step $name failed, see $log: [string range $err 0 300]"
            summary
            exit 1
        }
    }
}

proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }

# a check made here, in Tcl, on a step's result: body returns a note or
# raises the reason of the failure
proc verdict {name body} {
    global steps failed
    set t0 [clock milliseconds]
    set code [catch {uplevel #0 $body} msg]
    if {$code == 2} { set code 0 }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set st [expr {$code ? "FAIL" : "ok"}]
    lappend steps $name $st $dt
    if {$code} { lappend failed $name }
    puts [format "block %-8s %-4s %6.1f s  %s" $name $st $dt $msg]
    flush stdout
}

proc summary {} {
    global B steps failed t00
    set f [open $B/steps.txt w]
    foreach {n s t} $steps { puts $f "$n $s $t" }
    set wall [expr {([clock milliseconds] - $t00) / 1000.0}]
    puts $f "wall $wall"
    close $f
    puts [format "block: %d steps, %s, wall time %.1f s" [expr {[llength $steps] / 3}] \
        [expr {[llength $failed] ? "FAILED: [join $failed {, }]" : "all passed"}] $wall]
}

# clear the results of a previous run
foreach f {magic_drc.txt klayout.txt klayout.lyrdb lvs.txt lvs.out sta.txt flow.txt layers.txt block.gds} {
    file delete -force $B/$f
}

step views  tool tclsh $root/block/views.tcl
step route  tool openroad -exit -no_init -threads 2 $root/block/flow.tcl
step sta    tool sta -no_init -exit $root/block/sta.tcl
step gds    tool {*}$magic $root/block/gds.tcl
step layers tool klayout -b -r $root/block/layers.drc -rd input=$B/block.gds -rd top_cell=$top -rd out=$B/layers.txt
step magic  tool {*}$magic $root/block/magic.tcl
# the merged GDS carries every layer the deck reads: diffusion, poly, li1
# to met5 and their cuts, on their sky130 GDS numbers
verdict gdslayers {
    set need {65/20 diff 66/20 poly 66/44 licon 67/20 li1 67/44 mcon 68/20 met1 68/44 via
              69/20 met2 69/44 via2 70/20 met3 70/44 via3 71/20 met4 71/44 via4 72/20 met5 64/20 nwell}
    set have [dict create]
    foreach line [split [string trim [slurp $B/layers.txt]] "\n"] { dict set have {*}$line }
    set miss {}
    dict for {ld name} $need {
        if {![dict exists $have $ld] || [dict get $have $ld] == 0} { lappend miss "$name ($ld)" }
    }
    if {[llength $miss]} { error "merged GDS has no shapes on [join $miss {, }]" }
    return "[dict size $have] layers, routing on 68-72/20"
}
verdict magicdrc {
    if {![regexp {^total (\d+)} [slurp $B/magic_drc.txt] -> n]} { error "magic_drc.txt: no total" }
    if {$n != 0} { error "magic drc(full): $n errors" }
    return "magic drc(full): 0"
}
step klayout tool sh -c "cd $B && klayout -b -r $kldrc -rd input=$B/block.gds -rd top_cell=$top -rd report=$B/klayout.lyrdb $klflags"
step kldrc   check tclsh $root/checks/lyrdb.tcl $B/klayout.lyrdb $B/klayout.txt
step lvs     tool netgen -batch source $root/block/lvs.tcl
verdict lvsok {
    set r [lindex [split [slurp $B/lvs.txt] "\n"] 0]
    if {$r ne "result PASS"} { error "lvs: $r" }
    return "lvs: unique match, no property errors"
}
summary
exit [expr {[llength $failed] > 0}]
