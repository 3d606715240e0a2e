# The sizing loop, command line (see loop/loop.tcl for the step and search).
#
#   tclsh loop/size.tcl <cell> [-nocache] [-out <file>] [-seed <file>] [-work <dir>]
#       size one cell from the 'seed' of sizing/<cell>.tcl (or of -seed
#       <file>), write the result to sizing/<cell>.tcl (or -out <file>);
#       one line of progress per step (also in build/loop/<cell>/size.log),
#       a summary line at the end; -work: scratch root of the steps
#       (default build/loop; the cache stays in build/loop/cache)
#   tclsh loop/size.tcl <cell> -wider <n> -out <file> [-nocache]
#       the alternative n sites wider than the area bound (the cell's own
#       sizing stays; the result goes to <file>: sizing/wider/, whose
#       records reports/rowcells.tcl tabulates against the sky130hs peer)
#   tclsh loop/size.tcl <cell> -budget <n> [...]
#       stop the search once n points have been evaluated (painted or
#       cached): the result is the best point then, deterministic for the
#       same n; the record states the budget and where it stopped, and the
#       goal loop_converged lists the cell until a search without a budget
#       replaces it
#   tclsh loop/size.tcl <cell> -reeval [-nocache]
#       measure the committed seed and params of sizing/<cell>.tcl again on
#       the current extraction and rewrite its record (no search)
#   tclsh loop/size.tcl -list
#       every cell, one line
#   tclsh loop/size.tcl -summary <start-ms>
#       the table of every row cell's result and the wall time since start
# environment: PDK_ROOT (Magic rc file and models)

set root [file normalize [file dirname [info script]]/..]
source $root/loop/loop.tcl
loop::init $root

proc usage {} {
    puts stderr "usage: tclsh loop/size.tcl <cell> ?-nocache? ?-out file? ?-seed file? ?-work dir? ?-wider n? ?-budget n? ?-reeval? | -list | -summary start_ms"
    exit 2
}

if {![llength $argv]} usage
set a0 [lindex $argv 0]
if {$a0 eq "-list"} {
    puts [join [cells::names] " "]
    exit 0
}
if {$a0 eq "-stamp"} {
    puts [tpl::ms]
    exit 0
}
if {$a0 eq "-summary"} {
    set t0 [lindex $argv 1]
    puts [format "%-22s %-9s %-9s %-13s %-13s %-8s %6s %7s" cell cost "sites" "seed d10 ps" "result d10 ps" "e10 fJ" steps wall_s]
    foreach c [cells::names] {
        set s [loop::read_file $root/sizing/$c.tcl]
        if {![dict exists $s result_eval]} { puts "$c: not sized"; continue }
        set se [dict get $s seed_eval post_layout 10fF]
        set re [dict get $s result_eval post_layout 10fF]
        set d10 {{g} {expr {max([dict get $g tpd_rise_ps], [dict get $g tpd_fall_ps])}}}
        puts [format "%-22s %-9s %-9s %-13s %-13s %-8s %6s %7s" $c [dict get $s result_eval cost] \
            "[dict get $s result_eval sites]/[dict get $s bound_sites]" \
            [apply $d10 $se] [apply $d10 $re] [dict get $re e_total_fJ] \
            [dict get $s steps painted] [dict get $s wall_s]]
    }
    if {$t0 ne ""} { puts "size-all wall time [format %.1f [expr {([tpl::ms] - $t0) / 1000.0}]] s" }
    puts "weights: $loopcfg::weights (clock cells: $loopcfg::weights_clock); bound: $loopcfg::bound_rule"
    exit 0
}

set cell $a0
set use_cache 1
set reeval 0
set out $root/sizing/$cell.tcl
set seedfile $root/sizing/$cell.tcl
for {set i 1} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -nocache { set use_cache 0 }
        -reeval  { set reeval 1 }
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -seed    { set seedfile [file normalize [lindex $argv [incr i]]] }
        -work    { set loop::work [file normalize [lindex $argv [incr i]]] }
        -wider   {
            set loop::wider [lindex $argv [incr i]]
            if {![string is integer -strict $loop::wider] || $loop::wider < 1} {
                puts stderr "ERROR: loop/size.tcl: -wider '$loop::wider' is not a whole number of sites >= 1"
                exit 2
            }
        }
        -budget  {
            set loop::budget [lindex $argv [incr i]]
            if {![string is integer -strict $loop::budget] || $loop::budget < 1} {
                puts stderr "ERROR: loop/size.tcl: -budget '$loop::budget' is not a whole number of points >= 1"
                exit 2
            }
        }
        default  usage
    }
}
if {[catch {cells::get $cell} err]} { puts stderr "ERROR: $err"; exit 1 }
if {$loop::wider && $out eq "$root/sizing/$cell.tcl"} {
    puts stderr "ERROR: loop/size.tcl: -wider needs -out <file>: the alternative must not replace sizing/$cell.tcl"
    exit 2
}
if {[catch {loop::read_file $seedfile} s]} { puts stderr "ERROR: $seedfile: $s"; exit 1 }
set seed [expr {[dict exists $s seed] ? [dict get $s seed] : [dict get $s params]}]

file mkdir $loop::work/$cell
set loop::logfile [open $loop::work/$cell/size.log w]
loop::say "size $cell: weights {[loopcfg::weights_of $cell]}, area bound ($loopcfg::bound_rule), drive guard: tr at [loop::dload $cell] fF within +$loopcfg::drive_tol of the seed, input guard ($loopcfg::cin_rule), steps {$loopcfg::steps}, cache [expr {$use_cache ? "on" : "off"}]"
loop::cache_open $cell $use_cache
if {[catch {if {$reeval} { loop::reeval $cell $s } else { loop::size $cell $seed }} r]} {
    puts stderr "ERROR: $r"
    exit 1
}
file mkdir [file dirname $out]
loop::write_result $out $r
loop::say "size $cell wrote $out"
