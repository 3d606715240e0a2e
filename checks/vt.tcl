# Every device's Vt implant in the GDS is the one its flavour needs: the
# channel areas checks/vt.drc measures under lvtn, hvtp, neither and both,
# against the devices of each cell's extraction (Magic's device type, hence
# the model LVS matched) summed by the implant of their flavour
# (tech/template.tcl, section flavour).  A standard-Vt nfet under the row's
# lvtn band, or an lvt gate outside it, is caught here; no other check sees
# it (Magic extracts the painted type, and the KLayout deck checks the
# implants' widths and spacings only).
#   tclsh checks/vt.tcl <out dir> <gds dir> <extraction dir> <cell>...
# Writes <out dir>/vt.txt (one line per cell: ok, or what differs); exit 1
# when a cell differs.

set root [file normalize [file dirname [info script]]/..]
source $root/tech/template.tcl
lassign $argv out gdsdir exdir
set cells [lrange $argv 3 end]
file mkdir $out
set gds [lmap c $cells {expr {"$gdsdir/$c.gds"}}]
foreach g $gds {
    if {![file exists $g]} { puts stderr "ERROR: $g: no GDS (make cells)"; exit 2 }
}
exec klayout -b -r $root/checks/vt.drc -rd inputs=[join $gds " "] -rd out=$out/vt_areas.txt >& $out/vt.log
set f [open $out/vt_areas.txt]; set lines [split [string trim [read $f]] "\n"]; close $f
set meas [dict create]
foreach l $lines {
    set cell [lindex $l 0]; set kind [lindex $l 1]
    foreach {k a} [lrange $l 2 end] { dict set meas $cell $kind $k $a }
}
set bad 0
set o [open $out/vt.txt w]
foreach c $cells {
    set sp $exdir/$c.spice
    if {![file exists $sp]} { puts stderr "ERROR: $sp: cell $c: no extraction (make cells)"; exit 2 }
    set f [open $sp]; set text [read $f]; close $f
    set want [dict create]
    foreach k {n p} { foreach i {lvtn hvtp none both} { dict set want $k $i 0.0 } }
    foreach line [split $text "\n"] {
        if {![regexp {^X\S+\s.*\ssky130_fd_pr__(\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> model w l]} continue
        if {[catch {tpl::flavour $model} r]} {
            puts $o "$c: device model $model is no flavour of the template"
            incr bad; continue
        }
        set imp [expr {[dict get $r implant] eq "" ? "none" : [dict get $r implant]}]
        dict set want [dict get $r kind] $imp [expr {[dict get $want [dict get $r kind] $imp] + $w * $l}]
    }
    set diffs {}
    foreach k {n p} {
        foreach i {lvtn hvtp none both} {
            set a [expr {[dict exists $meas $c $k $i] ? [dict get $meas $c $k $i] : 0.0}]
            set e [dict get $want $k $i]
            if {abs($a - $e) > 1e-4} {
                lappend diffs "[expr {$k eq "n" ? "nfet" : "pfet"}] channels under $i: GDS [format %.4f $a] um2, extraction [format %.4f $e] um2"
            }
        }
    }
    if {[llength $diffs]} {
        incr bad
        puts $o "$c: [join $diffs {; }]"
    } else {
        puts $o "$c: ok"
    }
}
close $o
puts "vt: [llength $cells] cells, $bad differ ($out/vt.txt)"
exit [expr {$bad ? 1 : 0}]
