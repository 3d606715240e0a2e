# LEF view of the library, written from the geometry records that the
# generator saves beside each cell (build/geom/<cell>.tcl): no figure of a
# cell is a literal here.  One MACRO per cell, plus one per row cell for the 1.26 V
# island under the name <cell>_1v26 (same geometry; see char/corners.tcl).
#
#   tclsh char/lef.tcl [out.lef]       (default build/views/trimsizer.lef)
# environment: TS_ROOT, TS_BUILD, TS_CELLS (default every cell), FLOW_HOME
#
# The macro follows the sky130hs merged LEF: SITE unit, CLASS CORE,
# SYMMETRY X Y, signal pins on li1, VPWR/VGND as the met1 rails, VPB/VNB as
# the small met1 rectangles the hs cells carry (read from the hs macro of the
# cell's peer, OpenROAD knows no well pins), VDDL of a converter on met2,
# every other recorded li1/met1/met2 shape as OBS.

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/char/corners.tcl

namespace eval lef {
    # Magic layer names in the record -> LEF layer names of the tech LEF
    variable layers {locali li1 li1 li1 metal1 met1 met1 met1 metal2 met2 met2 met2 metal3 met3 met3 met3 mcon mcon via via}
    variable hs_pg ""
}

proc lef::layer {l} {
    variable layers
    if {![dict exists $layers $l]} { error "char/lef.tcl: no LEF layer for record layer '$l'" }
    return [dict get $layers $l]
}

proc lef::n {x} { return [format %.6f $x] }

proc lef::rect {x1 y1 x2 y2} {
    return "RECT [n $x1] [n $y1] [n $x2] [n $y2] ;"
}

# The geometry record of a cell
proc lef::geom {c} {
    set p $::build/geom/$c.tcl
    if {![file exists $p]} { error "$p: no geometry record for $c (run make cells)" }
    source $p
    return $geom
}

# VPB/VNB rectangles as the hs platform writes them: from the hs macro of the
# cell's peer (or of sky130_fd_sc_hs__inv_1 when the peer is not an hs cell).
proc lef::hs_wellpins {peer} {
    variable hs_pg
    if {$hs_pg eq ""} {
        set p $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
        set f [open $p]; set hs_pg [read $f]; close $f
    }
    foreach m [list $peer sky130_fd_sc_hs__inv_1] {
        set a [string first "\nMACRO $m\n" $hs_pg]
        if {$a < 0} continue
        set b [string first "\nEND $m\n" $hs_pg $a]
        set body [string range $hs_pg $a $b]
        set out {}
        foreach pn {VPB VNB} {
            set i [string first "  PIN $pn\n" $body]
            set j [string first "  END $pn\n" $body $i]
            if {$i < 0 || $j < 0} break
            set pb [string range $body $i $j]
            # one port of one rectangle, as the hs cells have it
            if {[regexp -all {\mRECT\M} $pb] != 1 || ![regexp {LAYER (\S+) ;\s*RECT ([-0-9. ]+) ;} $pb -> l r]} break
            lappend out $pn [list $l {*}$r]
        }
        if {[llength $out] == 4} { return $out }
    }
    error "char/lef.tcl: no single-rectangle VPB/VNB in the hs LEF for $peer nor sky130_fd_sc_hs__inv_1"
}

# Antenna data of a cell from its geometry record: the gate (W x L) and
# diffusion areas the generator recorded per net (gen/stage.tcl), summed per
# net.  Returns dict net -> {gate_um2 diff_um2}.  Supply nets carry none in
# the LEF (the kit writes none on power pins either).
proc lef::antenna {g c} {
    foreach k {gates diffs} {
        if {![dict exists $g $k]} {
            error "$::build/geom/$c.tcl: no '$k' in the geometry record of $c (rebuild it: make cells)"
        }
    }
    set out [dict create]
    foreach k {gates diffs} i {0 1} {
        foreach r [dict get $g $k] {
            lassign $r net kind a
            if {![dict exists $out $net]} { dict set out $net {0.0 0.0} }
            set v [dict get $out $net]
            dict set out $net [lreplace $v $i $i [expr {[lindex $v $i] + $a}]]
        }
    }
    foreach p [dict get $g pins] {
        set pn [lindex $p 0]
        if {![dict exists $out $pn]} { dict set out $pn {0.0 0.0} }
    }
    return $out
}

# One MACRO: name, geometry record, cell list entry
proc lef::macro {name g c} {
    set W [dict get $g width]
    set H [dict get $g height]
    set o {}
    lappend o "MACRO $name"
    lappend o "  CLASS CORE ;"
    lappend o "  ORIGIN 0.000000 0.000000 ;"
    lappend o "  SIZE [n $W] BY [n $H] ;"
    lappend o "  SYMMETRY X Y ;"
    lappend o "  SITE unit ;"
    # pins: in record order of first appearance, shapes grouped per pin
    set pins [dict create]
    set shapes [dict create]
    foreach p [dict get $g pins] {
        lassign $p pn dir use layer x1 y1 x2 y2
        dict set pins $pn dir $dir
        dict set pins $pn use $use
        dict lappend shapes $pn [list [layer $layer] $x1 $y1 $x2 $y2]
    }
    # a supply pin is written on its top recorded layer (VPWR/VGND: the met1
    # rails; VDDL: its met2 strap), its shapes below that become OBS
    set order_l {li1 met1 met2 met3}
    set extra_obs {}
    foreach pn [dict keys $pins] {
        if {[dict get $pins $pn use] eq "signal"} continue
        set top -1
        foreach s [dict get $shapes $pn] { set top [expr {max($top, [lsearch $order_l [lindex $s 0]])}] }
        set keep {}
        foreach s [dict get $shapes $pn] {
            if {[lsearch $order_l [lindex $s 0]] == $top} { lappend keep $s } else { lappend extra_obs $s }
        }
        dict set shapes $pn $keep
    }
    if {[cells::get $c kind] eq "ls" && (![dict exists $shapes VDDL] || [lindex [dict get $shapes VDDL] 0 0] ne "met2")} {
        error "char/lef.tcl: converter $c records no VDDL pin on met2"
    }
    foreach {pn sh} [hs_wellpins [cells::get $c peer]] {
        if {[dict exists $pins $pn]} continue
        dict set pins $pn dir inout
        dict set pins $pn use [expr {$pn eq "VPB" ? "power" : "ground"}]
        dict set shapes $pn [list $sh]
    }
    # signal pins first (inputs, then outputs), then the supplies by name
    set order {}
    foreach d {input output inout} {
        foreach pn [dict keys $pins] {
            if {[dict get $pins $pn use] eq "signal" && [dict get $pins $pn dir] eq $d} { lappend order $pn }
        }
    }
    foreach pn [lsort [dict keys $pins]] { if {$pn ni $order} { lappend order $pn } }
    set ant [antenna $g $c]
    foreach pn $order {
        lappend o "  PIN $pn"
        if {[dict get $pins $pn use] eq "signal"} {
            # the kit's form: ANTENNAGATEAREA on a pin that reaches a gate,
            # ANTENNADIFFAREA on one that reaches diffusion (um2)
            lassign [dict get $ant $pn] ga da
            if {$ga == 0 && $da == 0} {
                error "char/lef.tcl: cell $c: signal pin $pn reaches no gate and no diffusion in build/geom/$c.tcl"
            }
            if {$ga > 0} { lappend o "    ANTENNAGATEAREA  [n $ga] ;" }
            if {$da > 0} { lappend o "    ANTENNADIFFAREA  [n $da] ;" }
        }
        lappend o "    DIRECTION [string toupper [dict get $pins $pn dir]] ;"
        lappend o "    USE [string toupper [dict get $pins $pn use]] ;"
        lappend o "    PORT"
        set last ""
        foreach s [dict get $shapes $pn] {
            lassign $s l x1 y1 x2 y2
            if {$l ne $last} { lappend o "      LAYER $l ;"; set last $l }
            lappend o "        [rect $x1 $y1 $x2 $y2]"
        }
        lappend o "    END"
        lappend o "  END $pn"
    }
    # obstructions, grouped by layer in a fixed layer order
    set obs [dict create]
    foreach s [dict get $g obs] {
        lassign $s l x1 y1 x2 y2
        dict lappend obs [layer $l] [list $x1 $y1 $x2 $y2]
    }
    foreach s $extra_obs { dict lappend obs [lindex $s 0] [lrange $s 1 end] }
    if {[dict size $obs]} {
        lappend o "  OBS"
        # cuts too (as the hs cells have their mcons), so the router's own
        # pin-access cuts keep their spacing to ours
        foreach l {li1 mcon met1 via met2 met3} {
            if {![dict exists $obs $l]} continue
            lappend o "    LAYER $l ;"
            foreach r [dict get $obs $l] { lappend o "      [rect {*}$r]" }
        }
        lappend o "  END"
    }
    lappend o "END $name"
    return [join $o "\n"]
}

proc lef::write {path cells} {
    set out {}
    lappend out "# trimsizer standard cells: LEF view."
    lappend out "# Generated by char/lef.tcl from the geometry records of gen/; do not edit."
    lappend out "VERSION 5.7 ;"
    lappend out "BUSBITCHARS \"\[\]\" ;"
    lappend out "DIVIDERCHAR \"/\" ;"
    lappend out ""
    set n 0
    foreach c $cells {
        set g [geom $c]
        foreach v [corners::variants $c] {
            lappend out [macro [corners::cell_name $c $v] $g $c]
            lappend out ""
            incr n
        }
    }
    lappend out "END LIBRARY"
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts $f [join $out "\n"]
    close $f
    return $n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set outp [expr {[llength $argv] ? [lindex $argv 0] : "$build/views/trimsizer.lef"}]
    set cl [expr {[info exists env(TS_CELLS)] && $env(TS_CELLS) ne "" ? $env(TS_CELLS) : [cells::names]}]
    set n [lef::write $outp $cl]
    puts "wrote $outp ($n macros)"
}
