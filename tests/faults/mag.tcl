# The Magic side of fault::plant (tests/faults/plant.tcl) for a fault file
# NAME.mag.tcl: loads a copy of one built cell, runs the fault file on it,
# then saves the damaged copy under its own name (so LVS compares it with
# the cell's own schematic) and writes its GDS and both extractions, all
# under the output folder (never committed).  Not a fault itself.
#
# Set by the driver plant.tcl writes: fault_root, fault_cell, fault_file,
# fault_in (the folder of the built .mag cells), fault_out, fault_sizing.
# The fault file sees, besides the generator's procs (tech/template.tcl,
# gen/*.tcl): cell, params (the cell's sizing), topo (its topology), and
# the template's figures hl (half a licon), liw2 (half the li1 width),
# bary, pady (the plan's bar and pad rows), padhw (half a contact pad),
# and for a chain (inv, buf, clk cells) info, the placement of its stages
# (chain::_place).  It calls `fault_fail MESSAGE` when the cell has no
# place for the damage, `fault_cut_gate_tie SPEC` to cut a stage's gate
# pad from its first drain column.

set root $fault_root
source $root/tech/template.tcl
foreach f [lsort [glob $root/gen/*.tcl]] {
    if {[file tail $f] ne "build.tcl"} { source $f }
}
set cell $fault_cell
proc fault_fail {msg} {
    puts stderr "ERROR: tests/faults/[file tail $::fault_file]: cell $::cell: $msg"
    exit 1
}

file mkdir $fault_out
drc off
crashbackups stop
cd $fault_out
path search $fault_in
load $cell -silent
path search "."
set params [cells::read_sizing $cell $fault_sizing/$cell.tcl]
paint::rec_reset $cell

set hl    [expr {[tpl::get rule licon] / 2.0}]
set liw2  [expr {[tpl::get rule li_w] / 2.0}]
set bary  [tpl::get plan bar_y]
set pady  [tpl::get plan pad_y]
set padhw [expr {$hl + [tpl::get rule li_enc2]}]
set topo  [cells::get $cell topology]
if {$topo eq "chain"} {
    lassign [chain::_place [cells::get $cell stages] $params] W info
}

# erase the li1 along pad_y from stage spec's gate pad to its first drain
# column: the tie of a diode-connected device's gate to its drain
proc fault_cut_gate_tie {spec} {
    set x0 [dict get $spec x0]
    set x1 [stage::col_x $spec 1]
    paint::box [expr {$x0 + $::padhw}] [expr {$::pady - $::hl}] [expr {$x1 - $::hl}] [expr {$::pady + $::hl}]
    erase locali
}

if {[catch {source $fault_file} err]} {
    puts stderr "ERROR: tests/faults/[file tail $fault_file]: cell $cell: $err"
    exit 1
}

select top cell
save $cell
gds write $fault_out/$cell.gds
extract do local
extract all
ext2spice lvs
file mkdir $fault_out/lvs $fault_out/pex
ext2spice -o $fault_out/lvs/$cell.spice
ext2spice cthresh 0
ext2spice -o $fault_out/pex/$cell.spice
puts "planted [file tail $fault_file] in $cell -> $fault_out"
quit -noprompt
