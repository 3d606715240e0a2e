# Damaged copies of a built cell, for the must-fail checks (Magic Tcl).
#   TS_CELL=<cell> TS_DAMAGE=<case> TS_OUT=<dir> magic ... checks/damage.tcl
# The copy keeps the cell's name (so LVS compares it with the cell's own
# schematic) and is written only under TS_OUT (never committed): .mag, GDS,
# and the LVS and parasitic extractions.
#
# Cases (all from the template and the generator's own placement, so they hit
# the intended shape whatever the sizing):
#   li_space    the input pad's li1 pushed to li_sp - 0.05 from the first drain strap
#   poly_space  a gate finger widened until it is poly_sp - 0.06 from its neighbour
#   contact     the only contact of a node removed: the poly contact of the
#               last stage's gate (its li1 and poly stay)
#   swap_pins   the input and output labels exchanged
#   cut_inner   (buf) the li1 bar from stage 1's output to stage 2's gate cut
#   keeper_contact, dcvs_swap, nres_cut, diode_cut, mirror_diode: level
#               converters (gen/<topology>.tcl damage procs)

#
# Damaged copies of a view (plain tclsh, no Magic): TS_IN names the view
# file, TS_OUT the copy, TS_CELL the cell (its LEF macro or Liberty cell):
#   lef_no_gatearea  the first ANTENNAGATEAREA line of the macro removed
#   lib_cap_x10      the input pin's capacitance (and rise/fall) times 10
#   lib_no_cell_fall the cell_fall table of the cell's arc removed
#   lib_no_arc       the cell's timing group removed

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [pwd]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
set cell  $env(TS_CELL)
set case  $env(TS_DAMAGE)
set out   $env(TS_OUT)

# the text of the group opening at offset a ("name (...) {"), braces matched
proc view_group_end {t a} {
    set i [string first "\{" $t $a]
    set depth 0
    for {} {$i < [string length $t]} {incr i} {
        set ch [string index $t $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return $i } }
    }
    error "unbalanced braces"
}
if {$case in {lef_no_gatearea lib_cap_x10 lib_no_cell_fall lib_no_arc}} {
    proc vfail {msg} { puts stderr "ERROR: checks/damage.tcl: $::env(TS_IN): cell $::cell, case $::case: $msg"; exit 1 }
    set f [open $env(TS_IN)]; set t [read $f]; close $f
    if {$case eq "lef_no_gatearea"} {
        set a [string first "\nMACRO $cell\n" $t]
        if {$a < 0} { vfail "no MACRO $cell" }
        set b [string first "\nEND $cell\n" $t $a]
        set p [string first "ANTENNAGATEAREA" $t $a]
        if {$p < 0 || $p > $b} { vfail "the macro has no ANTENNAGATEAREA" }
        set ls [string last "\n" $t $p]
        set le [string first "\n" $t $p]
        set t [string replace $t $ls [expr {$le - 1}] ""]
    } else {
        set a [string first "cell (\"$cell\")" $t]
        if {$a < 0} { vfail "no Liberty cell $cell" }
        set b [view_group_end $t $a]
        set body [string range $t $a $b]
        switch -- $case {
            lib_cap_x10 {
                # the first pin group is the input
                if {![regexp -indices {\n\s*pin \(} $body m]} { vfail "no pin group" }
                set pa [expr {[lindex $m 0] + 1}]
                set pe [view_group_end $body $pa]
                set pin [string range $body $pa $pe]
                set n 0
                foreach k {capacitance rise_capacitance fall_capacitance} {
                    if {[regexp -indices "\n\\s*$k : (\[0-9.eE+-\]+);" $pin -> r]} {
                        set v [string range $pin {*}$r]
                        set pin [string replace $pin {*}$r [format %.7f [expr {10.0 * $v}]]]
                        incr n
                    }
                }
                if {!$n} { vfail "no capacitance on the input pin" }
                set body [string replace $body $pa $pe $pin]
            }
            lib_no_cell_fall {
                set ga [string first "cell_fall (" $body]
                if {$ga < 0} { vfail "no cell_fall table" }
                set ga [string last "\n" $body $ga]
                set body [string replace $body [expr {$ga + 1}] [view_group_end $body $ga] ""]
            }
            lib_no_arc {
                set ga [string first "timing () \{" $body]
                if {$ga < 0} { vfail "no timing group" }
                set ga [string last "\n" $body $ga]
                set body [string replace $body [expr {$ga + 1}] [view_group_end $body $ga] ""]
            }
        }
        set t [string replace $t $a $b $body]
    }
    file mkdir [file dirname $out]
    set f [open $out w]; fconfigure $f -translation lf; puts -nonewline $f $t; close $f
    puts "damaged $env(TS_IN) ($cell): $case -> $out"
    exit 0
}
source $root/tech/template.tcl
foreach f [lsort [glob $root/gen/*.tcl]] {
    if {[file tail $f] ne "build.tcl"} { source $f }
}

proc fail {msg} { puts stderr "ERROR: checks/damage.tcl: cell $::cell, case $::case: $msg"; exit 1 }

file mkdir $out
drc off
crashbackups stop
cd $out
path search "$build/mag"
load $cell -silent
path search "."
set params [cells::read_sizing $cell $root/sizing/$cell.tcl]
paint::rec_reset $cell

set lic  [tpl::get rule licon]
set hl   [expr {$lic / 2.0}]
set liw2 [expr {[tpl::get rule li_w] / 2.0}]
set bary [tpl::get plan bar_y]
set pady [tpl::get plan pad_y]
set padhw [expr {$hl + [tpl::get rule li_enc2]}]

set topo [cells::get $cell topology]
if {$topo eq "chain"} {
    lassign [chain::_place [cells::get $cell stages] $params] W info
}

switch -- $case {
    li_space {
        # the first stage's input pad grows right, toward the drain strap of column 1
        lassign [lindex $info 0] x0 nf pitch
        set gap [expr {[tpl::get rule li_sp] - 0.05}]
        set xr [expr {$x0 + $pitch - $hl - $gap}]
        paint::rect locali [expr {$x0 + $padhw}] [expr {$bary - $liw2}] $xr [expr {$pady + $hl}]
    }
    poly_space {
        # widen the first finger of the last stage toward its pad-side neighbour
        lassign [lindex $info end] x0 nf pitch
        if {$nf < 2} { fail "needs a stage with two fingers" }
        set l [dict get [tpl::get dev n] l]
        set g0 [expr {$x0 + $pitch / 2.0}]
        set g1 [expr {$g0 + $pitch}]
        set gap [expr {[tpl::get rule poly_sp] - 0.06}]
        # poly only outside the diffusion (in the row's middle), so no new device
        paint::rect poly [expr {$g0 + $l / 2.0}] [expr {[tpl::get plan ynt_max] + 0.1}] \
            [expr {$g1 - $l / 2.0 - $gap}] [expr {[tpl::get plan ypb_min] - 0.1}]
    }
    contact {
        lassign [lindex $info end] x0 nf pitch
        paint::box [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
        erase pc
        paint::rect poly [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
        paint::rect locali [expr {$x0 - $hl}] [expr {$pady - $hl}] [expr {$x0 + $hl}] [expr {$pady + $hl}]
    }
    swap_pins {
        # the two signal labels exchanged: each port label erased and made
        # again on the other pin's shape
        source $build/geom/$cell.tcl
        set in [cells::get $cell in]
        set o  [cells::get $cell out]
        foreach pin [dict get $geom pins] {
            lassign $pin name dir use layer x1 y1 x2 y2
            if {$layer ne "li1"} continue
            set r($name) [list $x1 $y1 $x2 $y2]
        }
        foreach n [list $in $o] {
            paint::box {*}$r($n)
            erase labels
        }
        paint::port $o 1 locali {*}$r($in) output signal
        paint::port $in 2 locali {*}$r($o) input signal
    }
    cut_inner {
        if {[llength $info] < 2} { fail "needs two stages" }
        lassign [lindex $info 0] x0 nf pitch
        set nx0 [lindex $info 1 0]
        # cut the bar just left of the next stage's pad
        set xc [expr {$nx0 - $padhw - 0.1}]
        paint::box [expr {$xc - 0.05}] [expr {$bary - $liw2}] [expr {$xc + 0.05}] [expr {$bary + $liw2}]
        erase locali
    }
    default {
        if {[info commands ${topo}::damage] ne ""} {
            ${topo}::damage $cell $params $case
        } else {
            fail "unknown damage case"
        }
    }
}
select top cell
save $cell
gds write $out/$cell.gds
extract do local
extract all
ext2spice lvs
file mkdir $out/lvs $out/pex
ext2spice -o $out/lvs/$cell.spice
ext2spice cthresh 0
ext2spice -o $out/pex/$cell.spice
puts "damaged $cell: $case -> $out"
quit -noprompt
