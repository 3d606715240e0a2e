# The ORFS gcd's final database, read back (OpenROAD Tcl):
#   openroad -exit -no_init orfs/final.tcl
# environment: TS_ORFS_RESULTS (ORFS results dir of the run), TS_ORFS_OUT
#   (where to write), TS_ORFS_LIBS (Liberty files, space separated)
# Writes into TS_ORFS_OUT:
#   final.txt    "<key> <value>" lines: instances of ours (per master) and
#                of the kit inverters/buffers; slew and capacitance
#                violations in all and on the outputs of our cells; our
#                input pins that carry no ANTENNAGATEAREA (the antenna
#                checker cannot see them)
#   checks.rpt   report_check_types -max_slew -max_capacitance -violators
#   antenna.rpt  check_antennas on the final routing (the count is in the
#                log: ANT-0002)
#   block_lvs.v  flat netlist with power pins (block/netlist.tcl), for LVS
set R $env(TS_ORFS_RESULTS)
set O $env(TS_ORFS_OUT)
set root [file normalize [file dirname [info script]]/..]
foreach l $env(TS_ORFS_LIBS) { read_liberty $l }
read_db $R/6_final.odb
read_sdc $R/6_final.sdc
if {[file exists $R/6_final.spef]} { read_spef $R/6_final.spef }
set block [ord::get_db_block]
set f [open $O/final.txt w]

# instances by master
set ours 0; set kit 0
set masters [dict create]
foreach i [$block getInsts] {
    set m [[$i getMaster] getName]
    dict incr masters $m
    if {[string match trimsizer__* $m]} { incr ours }
    if {[regexp {^sky130_fd_sc_hs__(inv|buf|clkbuf|clkinv|bufbuf|bufinv)_} $m]} { incr kit }
}
puts $f "our_instances $ours"
puts $f "kit_inv_buf_instances $kit"
foreach m [lsort [dict keys $masters]] {
    if {[string match trimsizer__* $m]} { puts $f "master $m [dict get $masters $m]" }
}

# slew and capacitance: the counts, and the violating pins on our cells' outputs
puts $f "max_slew_violations [sta::max_slew_violation_count]"
puts $f "max_cap_violations [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators > $O/checks.rpt
set r [open $O/checks.rpt]; set text [read $r]; close $r
set on_ours 0
foreach line [split $text \n] {
    if {![regexp {^\s*(\S+)/(\S+)\s.*VIOLATED} $line -> inst pin]} continue
    set i [$block findInst $inst]
    if {$i eq "NULL"} continue
    set m [$i getMaster]
    if {![string match trimsizer__* [$m getName]]} continue
    set mt [$m findMTerm $pin]
    if {$mt ne "NULL" && [$mt getIoType] eq "OUTPUT"} { incr on_ours }
}
puts $f "our_output_violations $on_ours"

# our input pins without an antenna model (ANTENNAGATEAREA or, for the
# pass-gate converters' diffusion input, ANTENNADIFFAREA): invisible to the
# antenna checker.  OpenROAD's Tcl API returns neither area, so the library
# is read back from its own odb::write_lef of each library.
set rb ""
foreach lib [[ord::get_db] getLibs] {
    odb::write_lef $lib $O/readback.lef
    set rf [open $O/readback.lef]; append rb [read $rf]; close $rf
}
set noarea 0; set inputs 0
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        if {![string match trimsizer__* [$m getName]]} continue
        set mb [string range $rb [string first "MACRO [$m getName]\n" $rb] end]
        set mb [string range $mb 0 [string first "END [$m getName]\n" $mb]]
        foreach mt [$m getMTerms] {
            if {[$mt getIoType] ne "INPUT" || [$mt getSigType] ne "SIGNAL"} continue
            incr inputs
            set pb [string range $mb [string first "PIN [$mt getName]\n" $mb] end]
            set pb [string range $pb 0 [string first "END [$mt getName]\n" $pb]]
            if {![regexp {ANTENNA(GATE|DIFF)AREA} $pb]} { incr noarea }
        }
    }
}
puts $f "our_input_pins $inputs"
puts $f "our_input_pins_without_gate_area $noarea"
close $f

check_antennas -report_file $O/antenna.rpt

source $root/block/netlist.tcl
write_flat_verilog $O/block_lvs.v
