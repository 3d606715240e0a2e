# What the ORFS gcd proof must show (orfs/run.tcl, tests/orfs.test.tcl):
#   judge::verdict <result dict> -> list of failures ("" = pass)
# The result is build/orfs/ours/result.txt ("<key> <value>" lines).
namespace eval judge {
    # key, test on the value (as an expr on $v), what it means
    variable rules {
        route_drc              {$v == 0}             "detailed-route DRC violations"
        antenna                {$v == 0}             "antenna violations left after repair"
        our_output_violations  {$v == 0}             "max slew / max capacitance violations on our cells' outputs"
        our_instances          {$v > 0}              "our cells in the final netlist"
        kit_inv_buf_instances  {$v == 0}             "kit inverters and buffers in the final netlist (DONT_USE)"
        magic_drc              {$v == 0}             "Magic drc(full) errors on the final GDS"
        klayout                {$v == 0}             "kit KLayout deck violations on the final GDS"
        klayout_rules          {$v >= 50}            "KLayout rules that ran (fewer: the deck checked nothing)"
        lvs                    {$v eq "PASS"}        "netgen LVS of the final GDS against the netlist"
        lvs_our_cells          {$v > 0}              "our cells checked against their CDL in LVS"
        gds_layers_missing     {$v eq "none"}        "routing and device layers missing from the final GDS"
    }
}
proc judge::verdict {res} {
    variable rules
    set why {}
    foreach {k test what} $rules {
        if {![dict exists $res $k]} { lappend why "$k: not measured ($what)"; continue }
        set v [dict get $res $k]
        if {[catch {expr $test} ok] || !$ok} { lappend why "$k = $v ($what)" }
    }
    return $why
}
proc judge::read {path} {
    set f [open $path]; set t [::read $f]; close $f
    set res [dict create]
    foreach line [split [string trim $t] \n] { dict set res [lindex $line 0] [lrange $line 1 end] }
    return $res
}
