# Peer measurement of the kit level shifter
# sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_{1,2,4} (see
# docs/conventions.md "peers"), from two sources:
#   kit_netlist    the kit's SPICE netlist, read in place from $PDK_ROOT
#   kit_extracted  a Magic extraction with parasitic R and C of the
#                  kit's GDS (sim/kitls_extract.tcl), built under build/kitls
# both simulated with the bench (sim/bench.tcl) at each corner, input 0..VDDL.
#
#   tclsh sim/kitls.tcl [corner ...]            (default: tt ss ss_m40)
# environment: TS_ROOT (default cwd), TS_BUILD (default <root>/build),
#   TS_KITLS_EXTRACT 0 to reuse build/kitls/*.spice instead of running Magic,
#   TS_KITLS_T bench period in s (default 4e-9: the slowest edge, ss_m40 fall,
#   is < 1 ns, and results are identical with 3 and 8 ns)
# Writes build/kitls/results.tcl:
#   set res  {source {cell {corner {L {measure value ...}}}}}
#   set area {cell {w um h um area um2}}        (from the kit's LEF)
# and build/kitls/check.txt (<source> <cell> <corner> PASS|FAIL <why>).
# Exit status 1 when a check (full swing, finite delays) fails.
#
# Pin mapping (kit subckt pin -> bench role):
#   A -> A, X -> Y, VPWR -> VPWR (VDDH), VPB -> VPB (VDDH, the well of the
#   VDDH PMOS), VPWRIN -> VDDL (the low supply; it is also the body of the
#   input inverter's PMOS in its own isolated n-well), VGND -> VGND.
#   There is no VNB pin: the NMOS bodies are VGND (tap cell).

set t00 [clock milliseconds]
set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set out   [file normalize $build/kitls]
source $root/sim/bench.tcl

set corners [expr {[llength $argv] ? $argv : {tt ss ss_m40}}]
foreach c $corners { sim::corner $c }
set T [expr {[info exists env(TS_KITLS_T)] ? $env(TS_KITLS_T) : 4e-9}]
set do_extract [expr {[info exists env(TS_KITLS_EXTRACT)] ? $env(TS_KITLS_EXTRACT) : 1}]

set kitdir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set kit_spice $kitdir/spice/sky130_fd_sc_hd.spice
set kit_lef   $kitdir/lef/sky130_fd_sc_hd.lef
set cells {}
foreach d {1 2 4} { lappend cells sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d }

proc slurp {p} { set f [open $p]; set x [read $f]; close $f; return $x }

# cell size from the kit's LEF
proc lef_size {lef cell} {
    set text [slurp $lef]
    set i [string first "MACRO $cell\n" $text]
    if {$i < 0} { error "kitls: no MACRO $cell in $lef" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $text $i [expr {$i + 400}]] -> w h]} {
        error "kitls: no SIZE for $cell in $lef"
    }
    return [dict create w $w h $h area [format %.4f [expr {$w * $h}]]]
}

file mkdir $out

# 1. extraction of the kit's GDS
if {$do_extract} {
    set t0 [clock milliseconds]
    foreach cell $cells { file delete -force $out/$cell.spice }
    source $root/gen/magicrun.tcl
    if {[catch {magicrun::run sim/kitls_extract.tcl $out -log $out/extract.log \
                    -env [list TS_KITLS_OUT @OUT@ TS_KITLS_CELLS $cells]} err]} {
        puts stderr "ERROR: the kit level shifter: $err"
        exit 1
    }
    puts "kitls: extraction [expr {[clock milliseconds] - $t0}] ms"
}
# The extracted subckts carry the kit's cell names: copy each under a
# distinct name (<cell>__pex, build/kitls/pex/) so both sources share one deck.
file mkdir $out/pex
set pexnl {}
foreach cell $cells {
    set src $out/$cell.spice
    if {![file exists $src]} { puts stderr "ERROR: no extracted netlist $src"; exit 1 }
    set text [slurp $src]
    if {![regsub -line -nocase "^(\\.subckt\\s+)${cell}(\\s)" $text "\\1${cell}__pex\\2" text]} {
        puts stderr "ERROR: $src: no .subckt $cell"; exit 1
    }
    set dst $out/pex/${cell}__pex.spice
    set f [open $dst w]; puts -nonewline $f $text; close $f
    dict set pexnl $cell $dst
}

# 2. the instances: per source and cell
set insts {}
set keys {}
foreach cell $cells {
    lappend insts [dict create cell $cell netlist $kit_spice pins [sim::subckt_pins $kit_spice $cell] \
                       inv 0 vin $sim::vddl vddl $sim::vddl kit 1]
    lappend keys [list kit_netlist $cell]
}
foreach cell $cells {
    set nl [dict get $pexnl $cell]
    lappend insts [dict create cell ${cell}__pex netlist $nl pins [sim::subckt_pins $nl ${cell}__pex] \
                       inv 0 vin $sim::vddl vddl $sim::vddl kit 1]
    lappend keys [list kit_extracted $cell]
}

set area [dict create]
foreach cell $cells { dict set area $cell [lef_size $kit_lef $cell] }

# 3. simulate, check
set res [dict create]
# ngspice writes model-check notes (bsim4v5.out) into its working directory
file mkdir $out/sim
cd $out/sim
set fails 0
set chk [open $out/check.txt w]
set lo_ok [expr {0.05 * $sim::vddh}]
set hi_ok [expr {0.95 * $sim::vddh}]
foreach corner $corners {
    set t0 [clock milliseconds]
    set r [sim::run $corner $insts $out/sim kitls $T]
    set i 0
    foreach k $keys {
        lassign $k src cell
        set why {}
        foreach L $sim::loads {
            set g [dict get $r $i $L]
            dict set res $src $cell $corner $L $g
            foreach m {tpd_rise tpd_fall vmin vmax lo hi} {
                set v [dict get $g $m]
                if {$v eq "" || ![string is double -strict $v]} { lappend why "${L}fF $m failed" }
            }
            if {$why ne ""} continue
            if {[dict get $g vmax] < $hi_ok || [dict get $g hi] < $hi_ok} { lappend why "${L}fF high [dict get $g hi] < $hi_ok" }
            if {[dict get $g vmin] > $lo_ok || [dict get $g lo] > $lo_ok} { lappend why "${L}fF low [dict get $g lo] > $lo_ok" }
        }
        if {$why eq ""} { puts $chk "$src $cell $corner PASS" } else { puts $chk "$src $cell $corner FAIL [join $why {; }]"; incr fails }
        incr i
    }
    set dt [expr {[clock milliseconds] - $t0}]
    foreach k $keys {
        lassign $k src cell
        set line [format "%-13s %-8s %-7s" $src [string range $cell [string last _tap_ $cell]+1 end] $corner]
        foreach L $sim::loads {
            set g [dict get $res $src $cell $corner $L]
            set f {}
            foreach m {tpd_rise tpd_fall} {
                set v [dict get $g $m]
                lappend f [expr {$v eq "" ? "  -  " : [format %5.0f [expr {$v * 1e12}]]}]
            }
            foreach m {e_vpwr e_vddl} {
                set v [dict get $g $m]
                lappend f [expr {$v eq "" ? "  -  " : [format %5.1f [expr {$v * 1e15}]]}]
            }
            lappend f [format "%.3f..%.3f" [dict get $g lo] [dict get $g hi]]
            append line [format "  %2sfF %s/%s ps %s+%s fJ %s V" $L {*}$f]
        }
        puts $line
    }
    puts "kitls: corner $corner [expr {[llength $insts] * [llength $sim::loads]}] instances, $dt ms"
}
close $chk

set f [open $out/results.tcl w]
puts $f "# sim/kitls.tcl, period $T s, corners $corners"
puts $f "# res: source {kit_netlist|kit_extracted} cell corner L(fF) -> measures (sim/bench.tcl units: s, J, W, V)"
puts $f "set res {$res}"
puts $f "# area from $kit_lef: w h (um) area (um2)"
puts $f "set area {$area}"
close $f
foreach cell $cells {
    puts [format "area %s  %s x %s um = %s um2" $cell [dict get $area $cell w] [dict get $area $cell h] [dict get $area $cell area]]
}
puts "kitls: $fails failed; total [expr {([clock milliseconds] - $t00) / 1000.0}] s"
exit [expr {$fails > 0}]
