# Place and route the two-domain block: one plain OpenROAD Tcl session.
#   openroad -exit -no_init -threads 2 block/flow.tcl
# environment: TS_ROOT, TS_BUILD, FLOW_HOME
# Writes build/block/: block.odb, block.def, block.v (routed, island cells
# under their 1.26 V names, for STA), block_lvs.v (the same netlist with
# power pins and the island cells under the names of the cells they are
# drawn as, for LVS), block.spef, flow.txt (figures for the report).
#
# What OpenROAD does not do here and this script does itself:
#  - taps in the island rows (tapcell leaves a voltage area's rows empty):
#    placed at both ends of every island row;
#  - power of the island: add_global_connection -region matches only the
#    instances assigned to the region, so island cells are connected by
#    instance name, and taps and fill inside the island area by position;
#  - the converters: placed by this script in a column at the first site after the
#    gap; their met2 VDDL straps are joined to the island grid by special
#    wiring (met3 bar + via3 on the island's VDDL met4 stripe, via2 on the
#    strap), which neither pdngen nor the router would make;
#  - ground of the island: its VGND met4 stripes get via4s to the VGND met5
#    stripes of the VDDH grid that cross the island.

set t_start [clock milliseconds]
source [file dirname [info script]]/plan.tcl
set B [plan::build]
file mkdir $B
proc step {what} {
    puts [format "block: %-34s %6.1f s" $what [expr {([clock milliseconds] - $::t_start) / 1000.0}]]
    flush stdout
}
proc um {x} { return [expr {round($x * 1000)}] }

# ---------------------------------------------------------------- read
read_lef [plan::hs tlef]
read_lef [plan::hs lef]
read_lef [plan::view lef]
read_liberty [plan::hs lib]
read_liberty [plan::view tt]
read_liberty [plan::view tt_1v26]
read_verilog $plan::root/block/block.v
link_design -hier [plan::get top]
read_sdc $plan::root/block/block.sdc
set block [ord::get_db_block]
set tech  [ord::get_db_tech]
step "read"

# ---------------------------------------------------------------- floorplan
create_power_domain PD_TOP -elements {.}
create_power_domain PD_ISL -elements [list [plan::get island]]
lassign [plan::get core] cx0 cy0 cx1 cy1
set_domain_area PD_ISL -area [list $cx0 $cy0 [plan::get isl_x1] $cy1]
initialize_floorplan -die_area [plan::get die] -core_area [plan::get core] \
    -site unit -gap [plan::get gap]
source [plan::hs tracks]
# our island rows must end where the plan says, the VDDH rows start at col_x
set isl_rows {}; set h_rows {}
foreach r [$block getRows] {
    set bb [$r getBBox]
    if {[string match *PD_ISL [$r getName]]} {
        lappend isl_rows $r
        if {[$bb xMax] != [um [plan::get isl_x1]]} { error "island row [$r getName] ends at [$bb xMax], plan [plan::get isl_x1]" }
    } else {
        lappend h_rows $r
        if {[$bb xMin] != [um [plan::get col_x]]} { error "VDDH row [$r getName] starts at [$bb xMin], plan [plan::get col_x]" }
    }
}
# rows bottom to top
proc by_y {a b} { return [expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}] }
set isl_rows [lsort -command by_y $isl_rows]
set h_rows [lsort -command by_y $h_rows]
step "floorplan ([llength $isl_rows] island rows, [llength $h_rows] VDDH rows)"

# pins: island inputs on the left edge (beside the island), the rest
# on the other edges
set_io_pin_constraint -pin_names [get_ports i*] -region left:*
set_io_pin_constraint -pin_names [concat [get_ports clk] [get_ports o*]] -region right:*
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2 -min_distance_in_tracks
step "pins"

# ---------------------------------------------------------------- taps
tapcell -distance 14 -tapcell_master sky130_fd_sc_hs__tapvpwrvgnd_1
set tapm [[ord::get_db] findMaster sky130_fd_sc_hs__tapvpwrvgnd_1]
set n 0
foreach r $isl_rows {
    foreach x [plan::get isl_tap_x] {
        set i [odb::dbInst_create $block $tapm TAP_ISL_$n]
        $i setOrient [$r getOrient]
        $i setLocation [um $x] [[$r getBBox] yMin]
        $i setPlacementStatus FIRM
        incr n
    }
}
step "taps (+$n in the island)"

# ---------------------------------------------------------------- converters
set col {}
foreach inst [plan::get converters] ri [plan::get col_rows] {
    set r [lindex $h_rows $ri]
    set i [$block findInst $inst]
    if {$i eq "NULL"} { error "no converter instance $inst" }
    $i setOrient [$r getOrient]
    $i setLocation [um [plan::get col_x]] [[$r getBBox] yMin]
    $i setPlacementStatus FIRM
    lappend col $i
}
step "converter column ([llength $col] cells at x=[plan::get col_x])"

# ---------------------------------------------------------------- power nets
foreach n {VDDH VDDL VGND} {
    set net [$block findNet $n]
    if {$net eq "NULL"} { set net [odb::dbNet_create $block $n] }
    $net setSpecial
    $net setSigType [expr {$n eq "VGND" ? "GROUND" : "POWER"}]
}
# the first rule that matches a pin wins: island first
add_global_connection -net VDDL -inst_pattern "[plan::get island]/.*" -pin_pattern {^VPWR$} -power
add_global_connection -net VDDL -inst_pattern "[plan::get island]/.*" -pin_pattern {^VPB$}
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VDDH -pin_pattern {^VPWR$} -power
add_global_connection -net VDDH -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}

# VPWR and VPB of every instance by domain: VDDL for the island module's
# cells and for anything placed inside the island area (taps, fill), VDDH
# for the rest.  Returns how many pins of placed physical cells (taps,
# fill) the island area put on VDDL.
proc island_power {} {
    global block
    global_connect
    set x1 [um [plan::get isl_x1]]
    set vddl [$block findNet VDDL]
    set vddh [$block findNet VDDH]
    set n 0
    foreach i [$block getInsts] {
        set placed [expr {[$i getPlacementStatus] ne "NONE" && [$i getPlacementStatus] ne "UNPLACED"}]
        set by_area [expr {$placed && [[$i getBBox] xMax] <= $x1}]
        set isl [expr {[$i getGroup] ne "NULL" || $by_area}]
        set net [expr {$isl ? $vddl : $vddh}]
        foreach it [$i getITerms] {
            if {[[$it getMTerm] getName] ni {VPWR VPB}} continue
            if {[$it getNet] ne $net} { $it disconnect; $it connect $net }
            if {$isl && [$i getGroup] eq "NULL"} { incr n }
        }
    }
    return $n
}
set n [island_power]
step "power connections ($n tap pins on VDDL by position)"

# ---------------------------------------------------------------- pdn
set_voltage_domain -name CORE -power VDDH -ground VGND
set_voltage_domain -name ISL -region PD_ISL -power VDDL -ground VGND
define_pdn_grid -name gridH -voltage_domains CORE -pins {met5}
add_pdn_stripe -grid gridH -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid gridH -layer met4 -width [plan::get m4_w] -pitch [plan::get h_m4_pitch] -offset [plan::get h_m4_off]
add_pdn_stripe -grid gridH -layer met5 -width 1.6 -pitch [plan::get h_m5_pitch] -offset [plan::get h_m5_off]
add_pdn_connect -grid gridH -layers {met1 met4}
add_pdn_connect -grid gridH -layers {met4 met5}
define_pdn_grid -name gridL -voltage_domains ISL -pins {met4}
add_pdn_stripe -grid gridL -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid gridL -layer met4 -width [plan::get m4_w] -pitch [plan::get l_m4_pitch] -offset [plan::get l_m4_off]
add_pdn_connect -grid gridL -layers {met1 met4}
pdngen
step "pdngen (VDDH grid, VDDL island grid)"

# shapes of a special net on one layer: {x1 y1 x2 y2} in dbu
proc net_shapes {net layer} {
    set out {}
    foreach sw [$net getSWires] {
        foreach b [$sw getWires] {
            if {[$b isVia]} continue
            if {[[$b getTechLayer] getName] ne $layer} continue
            lappend out [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- VDDL to the converters
set vddl [$block findNet VDDL]
set vgnd [$block findNet VGND]
set m3 [$tech findLayer met3]
set v23 [$tech findVia M2M3_PR]
set v34 [$tech findVia M3M4_PR]
set v45 [$tech findVia M4M5_PR]
# the island's VDDL met4 stripe nearest the column
set best ""
foreach s [net_shapes $vddl met4] {
    lassign $s x1 y1 x2 y2
    if {$x2 <= [um [plan::get isl_x1]] && ($best eq "" || $x2 > [lindex $best 2])} { set best $s }
}
if {$best eq ""} { error "no VDDL met4 stripe in the island" }
lassign $best sx1 sy1 sx2 sy2
set sw [odb::dbSWire_create $vddl ROUTED]
set nbar 0
set hw [expr {[um [plan::get bar_w]] / 2}]
foreach i $col {
    set bb [$i getBBox]
    # strap centre: x = 0.24 of the cell whatever the orientation (R0/MX)
    set xs [expr {[$bb xMin] + [um 0.24]}]
    set yc [expr {([$bb yMin] + [$bb yMax]) / 2}]
    if {$yc - $hw < $sy1 || $yc + $hw > $sy2} { error "converter [$i getName] outside the island stripe's span" }
    odb::dbSBox_create $sw $m3 [expr {$sx1 + [um 0.1]}] [expr {$yc - $hw}] [expr {$xs + [um 0.2]}] [expr {$yc + $hw}] STRIPE
    odb::dbSBox_create $sw $v23 $xs $yc STRIPE
    # three via3 across the island stripe, 0.4 apart
    set xm [expr {($sx1 + $sx2) / 2}]
    foreach dx {-400 0 400} { odb::dbSBox_create $sw $v34 [expr {$xm + $dx}] $yc STRIPE }
    incr nbar
}
step "VDDL bars ($nbar converter straps to the island stripe at x=[expr {$sx1/1000.0}])"

# the island's VGND met4 stripes to the VGND met5 stripes that cross them
set sw [odb::dbSWire_create $vgnd ROUTED]
set nv 0
foreach s4 [net_shapes $vgnd met4] {
    lassign $s4 ax1 ay1 ax2 ay2
    if {$ax2 > [um [plan::get isl_x1]]} continue
    foreach s5 [net_shapes $vgnd met5] {
        lassign $s5 bx1 by1 bx2 by2
        if {$bx1 > $ax1 || $bx2 < $ax2 || $by1 < $ay1 || $by2 > $ay2} continue
        odb::dbSBox_create $sw $v45 [expr {($ax1 + $ax2) / 2}] [expr {($by1 + $by2) / 2}] STRIPE
        incr nv
    }
}
if {$nv == 0} { error "island VGND not joined to the VDDH grid's VGND" }
step "VGND joins ($nv via4 island stripe to met5)"

# ---------------------------------------------------------------- placement
source [plan::hs setrc]
global_placement -density 0.45 -skip_io
detailed_placement
check_placement -verbose
island_power
foreach i [$block getInsts] {
    if {[$i getGroup] ne "NULL"} {
        if {[[$i getBBox] xMax] > [um [plan::get isl_x1]]} { error "island cell [$i getName] placed outside the island" }
    } elseif {![string match TAP_ISL* [$i getName]] && [[$i getBBox] xMin] < [um [plan::get col_x]]} {
        error "VDDH cell [$i getName] placed in the island"
    }
}
step "placement"

filler_placement {sky130_fd_sc_hs__fill_8 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_1}
set n [island_power]
check_placement
step "fill ($n island pins to VDDL)"

# ---------------------------------------------------------------- routing
set_routing_layers -signal met1-met5 -clock met1-met5
global_route -congestion_iterations 30 -allow_congestion
step "global route"
set_thread_count 2
detailed_route -droute_end_iter 20 -output_drc $B/route_drc.rpt -verbose 0
set ndrc [detailed_route_num_drvs]
step "detailed route ($ndrc violations)"
if {$ndrc != 0} { error "detailed route left $ndrc violations ($B/route_drc.rpt)" }

# ---------------------------------------------------------------- results
extract_parasitics -ext_model_file [plan::hs rcx]
write_spef $B/block.spef
write_db $B/block.odb
write_def $B/block.def
write_verilog -remove_cells {sky130_fd_sc_hs__fill_* sky130_fd_sc_hs__tap*} $B/block.v
step "extract, write"

# figures for the report
set f [open $B/flow.txt w]
lassign [plan::get die] dx0 dy0 dx1 dy1
puts $f "die_um2 [format %.2f [expr {($dx1 - $dx0) * ($dy1 - $dy0)}]]"
puts $f "core_um2 [format %.2f [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]]"
set rows_a 0.0
foreach r [$block getRows] { set bb [$r getBBox]; set rows_a [expr {$rows_a + ([$bb xMax] - [$bb xMin]) * ([$bb yMax] - [$bb yMin]) / 1e6}] }
set isl_a 0.0
foreach r $isl_rows { set bb [$r getBBox]; set isl_a [expr {$isl_a + ([$bb xMax] - [$bb xMin]) * ([$bb yMax] - [$bb yMin]) / 1e6}] }
set std 0.0; set std_isl 0.0
foreach i [$block getInsts] {
    set m [$i getMaster]
    set mn [$m getName]
    if {[string match *__fill_* $mn] || [string match *__tap* $mn]} continue
    set a [expr {[$m getWidth] * [$m getHeight] / 1e6}]
    set std [expr {$std + $a}]
    if {[$i getGroup] ne "NULL"} { set std_isl [expr {$std_isl + $a}] }
    dict incr cnt $mn
}
puts $f "rows_um2 [format %.2f $rows_a]"
puts $f "island_rows_um2 [format %.2f $isl_a]"
puts $f "cells_um2 [format %.2f $std]"
puts $f "island_cells_um2 [format %.2f $std_isl]"
puts $f "utilisation [format %.4f [expr {$std / $rows_a}]]"
puts $f "island_utilisation [format %.4f [expr {$std_isl / $isl_a}]]"
set ntap 0; set nfill 0
foreach i [$block getInsts] {
    set mn [[$i getMaster] getName]
    if {[string match *__tap* $mn]} { incr ntap }
    if {[string match *__fill_* $mn]} { incr nfill }
}
puts $f "taps $ntap"
puts $f "fill $nfill"
puts $f "route_drc $ndrc"
puts $f "vddl_bars $nbar"
puts $f "vgnd_joins $nv"
puts $f "cells {$cnt}"
puts $f "wall_s [expr {([clock milliseconds] - $t_start) / 1000.0}]"
close $f

# the flat netlist with power pins for LVS (block/netlist.tcl)
source $plan::root/block/netlist.tcl

# the LVS netlist: power pins, island cells under the names of the cells
# they are drawn as (swap to the same-geometry master), taps and fill kept
set nsw 0
foreach i [$block getInsts] {
    set m [[$i getMaster] getName]
    set b [plan::base_cell $m]
    if {$b ne $m} {
        set bm [[ord::get_db] findMaster $b]
        if {$bm eq "NULL"} { error "no master $b for $m" }
        if {![$i swapMaster $bm]} { error "cannot swap [$i getName] to $b" }
        incr nsw
    }
}
write_flat_verilog $B/block_lvs.v
write_def $B/block_lvs.def

set f [open $B/flow.txt a]
puts $f "swapped_1v26 $nsw"
close $f
step "done"
