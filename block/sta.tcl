# OpenSTA sign-off of the routed block at tt:
#   sta -no_init -exit block/sta.tcl
# environment: TS_ROOT, TS_BUILD, FLOW_HOME
#
# Libraries: sky130hs tt_025C_1v80; ours tt_025C_1v80 for the VDDH cells
# and converters, tt_025C_1v26 for the island, whose cells carry their own
# 1.26 V names (<cell>_1v26) in the netlist, so each island instance binds
# to its 1.26 V Liberty cell (OpenSTA binds one Liberty cell per name).
# Parasitics: OpenROAD's extraction of the routed block (block.spef).
# Writes build/block/sta.txt (figures, "key value" lines) and
# build/block/sta_paths.txt (worst path, worst path through the island,
# power).

set t0 [clock milliseconds]
set root [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
source $root/block/plan.tcl
set B [plan::build]
set top [plan::get top]

read_liberty [plan::hs lib]
read_liberty [plan::view tt]
read_liberty [plan::view tt_1v26]
read_verilog $B/block.v
link_design $top
read_sdc $root/block/block.sdc
read_spef $B/block.spef
set_propagated_clock [all_clocks]

set out [open $B/sta.txt w]
# every island instance bound to a 1.26 V Liberty cell, every other of ours
# to a 1.8 V one
set n_isl 0; set bad {}
foreach inst [get_cells -hierarchical *] {
    set ref [get_property $inst ref_name]
    if {![string match trimsizer__* $ref]} continue
    set lib [get_name [get_property [get_lib_cells */$ref] library]]
    set name [get_full_name $inst]
    set in_isl [string match "[plan::get island]/*" $name]
    if {$in_isl} {
        incr n_isl
        if {$lib ne "trimsizer__tt_025C_1v26"} { lappend bad "$name ($ref) from $lib" }
    } elseif {$lib ne "trimsizer__tt_025C_1v80"} { lappend bad "$name ($ref) from $lib" }
}
puts $out "island_cells_1v26 $n_isl"
puts $out "binding_errors [llength $bad]"
foreach b $bad { puts $out "binding_error $b" }

set wns [get_property [lindex [find_timing_paths -path_delay max] 0] slack]
set whs [get_property [lindex [find_timing_paths -path_delay min] 0] slack]
puts $out "period_ns [plan::get period]"
puts $out "worst_setup_slack_ns [format %.4f $wns]"
puts $out "worst_hold_slack_ns [format %.4f $whs]"

set rpt $B/sta_paths.txt
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 > $rpt
# the worst path that goes through the island
set isl_pins [get_pins [plan::get island]/*/A]
report_checks -path_delay max -through $isl_pins -fields {slew cap input_pins} -digits 4 >> $rpt
set pe [find_timing_paths -path_delay max -through $isl_pins -group_path_count 1]
set p [lindex $pe 0]
set isl_slack [get_property $p slack]
puts $out "island_path_slack_ns [format %.4f $isl_slack]"
# the 1.26 V cells on that path
set on_path {}
foreach pt [get_property $p points] {
    set pin [get_property $pt pin]
    set inst [get_cells -of_objects $pin -quiet]
    if {$inst eq ""} continue
    set ref [get_property $inst ref_name]
    if {[string match *_1v26 $ref] && $ref ni $on_path} { lappend on_path $ref }
}
puts $out "island_path_1v26_cells {$on_path}"
puts $out "island_path_start [get_full_name [get_property $p startpoint]]"
puts $out "island_path_end [get_full_name [get_property $p endpoint]]"

# each converter in place: the worst path through it, its A->X delay there
foreach inst [plan::get converters] {
    set pe [lindex [find_timing_paths -path_delay max -through [get_pins $inst/A] -group_path_count 1] 0]
    set ta ""; set tx ""; set isl {}
    foreach pt [get_property $pe points] {
        set pin [get_property $pt pin]
        set pn [get_full_name $pin]
        if {$pn eq "$inst/A"} { set ta [get_property $pt arrival] }
        if {$pn eq "$inst/X"} { set tx [get_property $pt arrival] }
        set c [get_cells -of_objects $pin -quiet]
        if {$c ne "" && [string match *_1v26 [get_property $c ref_name]]} { lappend isl [get_property $c ref_name] }
    }
    if {$ta eq "" || $tx eq ""} { error "converter $inst: no A->X arc on its worst path" }
    puts $out "converter $inst [get_property [get_cells $inst] ref_name] delay_ns [format %.4f [expr {$tx - $ta}]] slack_ns [format %.4f [get_property $pe slack]] from {[lsort -unique $isl]}"
}

# power: default activity 0.1 on the inputs, clock from the SDC
set_power_activity -input -activity 0.1 -duty 0.5
set rpt_f [open $rpt a]
with_output_to_variable ptxt { report_power -digits 8 }
puts $rpt_f $ptxt
# the "Total" row: internal switching leakage total (W)
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $ptxt -> p_int p_sw p_leak p_tot]} {
    error "no Total row in report_power"
}
puts $out "power_total_w $p_tot"
puts $out "power_internal_w $p_int"
puts $out "power_switching_w $p_sw"
puts $out "power_leakage_w $p_leak"
# the island's share: its instances
with_output_to_variable itxt { report_power -instances [get_cells [plan::get island]/*] -digits 8 }
puts $rpt_f $itxt
set isl_tot 0.0
foreach line [split $itxt "\n"] {
    if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b c d name] && [string is double -strict $d] && [string match "[plan::get island]/*" $name]} {
        set isl_tot [expr {$isl_tot + $d}]
    }
}
puts $out "power_island_w [format %.6e $isl_tot]"
puts $out "wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]"
close $out
close $rpt_f
puts "block sta: setup slack [format %.3f $wns] ns, island path slack [format %.3f $isl_slack] ns through {$on_path}, power [format %.3f [expr {$p_tot * 1e6}]] uW"
