# reports/orfs.md: the ORFS gcd with trimsizer beside the kit-only baseline.
#   tclsh orfs/report.tcl build/orfs/ours/result.txt > reports/orfs.md
# Reads the run's result (orfs/run.tcl) and the committed baseline
# (reports/orfs_baseline.tcl, make orfs-baseline).  No wall times.
set root [file normalize [file dirname [info script]]/..]
source $root/orfs/judge.tcl
source $root/reports/orfs_baseline.tcl
set res [judge::read [lindex $argv 0]]
proc g {d k} { return [expr {[dict exists $d $k] ? [lindex [dict get $d $k] 0] : ""}] }
set f [open $root/VERSION]; set version [string trim [read $f]]; close $f

puts "# ORFS gcd on sky130hs: trimsizer against the kit"
puts ""
puts "ORFS's own \`designs/sky130hs/gcd\` run by ORFS's Makefile (\`make orfs\`),"
puts "its config included unchanged by \`orfs/gcd/config.mk\` with the dist folder's"
puts "platform fragment (\`trimsizer-$version/orfs/config.mk\`): our LEF, tt Liberty"
puts "and GDS added, the kit's inverters and buffers in DONT_USE_CELLS, so"
puts "synthesis, repair, CTS and the router use our cells.  Kit only: the same"
puts "design with ORFS's config alone (\`make orfs-baseline\`, reports/orfs_baseline.tcl)."
puts "Clock period [g $res period_ns] ns (ORFS's constraint.sdc).  Figures are ORFS's 6_report (tt, 25 C, 1.80 V)."
puts ""
puts "| figure | kit only | with trimsizer | ratio |"
puts "|---|---:|---:|---:|"
foreach {k name fmt scale} {
    area_um2  "standard-cell area (um2)"       %.1f 1
    wns_ns    "worst setup slack (ns)"          %.3f 1
    tns_ns    "total negative slack (ns)"       %.2f 1
    power_w   "total power (mW)"                %.3f 1000
    instances "standard-cell instances"         %.0f 1
} {
    set a [expr {[dict get $orfs_baseline $k] * $scale}]
    set b [expr {[g $res $k] * $scale}]
    if {$a != 0} { set r [format %.3f [expr {double($b) / $a}]] } else { set r - }
    puts "| $name | [format $fmt $a] | [format $fmt $b] | $r |"
}
puts ""
puts "## Checks on the run with trimsizer"
puts ""
puts "| check | measured | required |"
puts "|---|---:|---|"
foreach {k test what} $judge::rules {
    puts "| $what | [g $res $k] | \`[string map {$v x} $test]\` |"
}
puts ""
puts "Magic \`drc(full)\` ran on a flattened copy of ORFS's own \`6_final.gds\` (its"
puts "KLayout merge). ORFS's sky130hs KLayout tech file maps no LEF/DEF layer"
puts "with KLayout 0.30 (the routing lands on GDS 1/0 to 12/0, which no deck"
puts "reads): the run gives ORFS the same tech file with the PDK's"
puts "\`sky130A.map\` added (KLAYOUT_TECH_FILE on the make command line, since the"
puts "platform sets it with \`=\`). The kit KLayout deck ran with the"
puts "Makefile's KLFLAGS. LVS (netgen): Magic's extraction of \`6_final.gds\`"
puts "against the final netlist with power pins; our cells against their CDL"
puts "(widths from sizing/), sky130hs cells against Magic's extraction of their"
puts "own GDS (the platform ships no CDL: connectivity only)."
puts ""
puts "## Our cells in the final netlist"
puts ""
puts "| cell | instances |"
puts "|---|---:|"
foreach k [lsort -dictionary [dict keys $res master:*]] {
    puts "| \`[string range $k 7 end]\` | [g $res $k] |"
}
puts ""
puts "Antenna: our LEF gives [g $res our_input_pins_without_gate_area] of our [g $res our_input_pins]"
puts "input pins no ANTENNAGATEAREA; the antenna checker and repair do not see"
puts "a gate there."
