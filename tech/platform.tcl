# tech/platform.tcl: read the section `platform` of the template back from
# the sky130hs platform and compare.  A mismatch stops the build.
#
#   tclsh tech/platform.tcl <outdir> [template.tcl]
#
# Writes <outdir>/platform.txt, one Tcl-list line per key:
#   key table_value platform_value source OK|MISMATCH|NOTREAD
# and <outdir>/platform_gds.txt (the raw GDS extents from
# tech/platform_gds.drc).  Exits 0 when every key matches (numbers within
# 1e-6), 1 otherwise, printing for each mismatch
#   ERROR: <template>: platform key '<k>' = <v>, but <source> says <p>
#
# Sources (read in place under $FLOW_HOME/platforms/sky130hs):
#   lef/sky130_fd_sc_hs.tlef         SITE unit, MANUFACTURINGGRID, LAYER PITCH
#   make_tracks.tcl                  track offsets
#   lef/sky130_fd_sc_hs_merged.lef   tap cell pins/OBS, cell SIZEs, fill MACROs
#   gds/sky130_fd_sc_hs.gds          well/implant layers (via KLayout,
#                                    tech/platform_gds.drc)
# Every key of the section must have a check below or an entry in
# `notread` with its reason; a key with neither is an error, so a new
# platform key cannot slip through unchecked.

set root [file normalize [file dirname [info script]]/..]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tech/platform.tcl <outdir> \[template.tcl\]"
    exit 2
}
set outdir [lindex $argv 0]
set tplfile [expr {[llength $argv] == 2 ? [lindex $argv 1] : "$root/tech/template.tcl"}]
set tplfile [file normalize $tplfile]
# name the template as the user knows it: relative to the project if inside
set tplname $tplfile
if {[string first "$root/" $tplfile] == 0} {
    set tplname [string range $tplfile [string length "$root/"] end]
}
source $tplfile
set T [dict get $tpl::T platform]

foreach v {FLOW_HOME} {
    if {![info exists env($v)]} { puts stderr "ERROR: environment variable $v not set"; exit 1 }
}
set P     $env(FLOW_HOME)/platforms/sky130hs
set TLEF  $P/lef/sky130_fd_sc_hs.tlef
set MLEF  $P/lef/sky130_fd_sc_hs_merged.lef
set TRK   $P/make_tracks.tcl
set GDS   $P/gds/sky130_fd_sc_hs.gds
set DECK  $root/tech/platform_gds.drc
foreach f [list $TLEF $MLEF $TRK $GDS $DECK] {
    if {![file readable $f]} { puts stderr "ERROR: platform file $f not found"; exit 1 }
}
file mkdir $outdir

proc slurp {path} { set f [open $path]; set x [read $f]; close $f; return $x }
proc fail {msg} { puts stderr "ERROR: $msg"; exit 1 }

# ---- tech LEF ----------------------------------------------------------------
set tl [split [slurp $TLEF] "\n"]
set plat [dict create]     ;# name -> {value source}

# numbers are kept as written by %.6g (0.155000 -> 0.155, 0.08499999 -> 0.085)
proc put {name value source} {
    if {[string is double -strict $value]} { set value [format %.6g $value] }
    dict set ::plat $name [list $value $source]
}

set blk ""
foreach line $tl {
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w]} continue
    switch -- [lindex $w 0] {
        MANUFACTURINGGRID { put mfg_grid [lindex $w 1] $TLEF:MANUFACTURINGGRID }
        SITE  { set blk "SITE [lindex $w 1]" }
        LAYER { if {$blk eq ""} { set blk "LAYER [lindex $w 1]" } }
        END   { if {$blk ne "" && [lindex $w 1] eq [lindex $blk 1]} { set blk "" } }
        SIZE  {
            if {$blk eq "SITE unit"} {
                put site_w [lindex $w 1] "$TLEF:SITE_unit_SIZE_width"
                put row_h  [lindex $w 3] "$TLEF:SITE_unit_SIZE_height"
            }
        }
        PITCH {
            if {[lindex $blk 0] eq "LAYER"} {
                set ln [lindex $blk 1]
                put pitch.$ln [lindex $w 1] "$TLEF:LAYER_${ln}_PITCH"
            }
        }
    }
}

# ---- make_tracks.tcl -----------------------------------------------------------
foreach line [split [slurp $TRK] "\n"] {
    set line [string trim $line]
    if {[lindex $line 0] ne "make_tracks"} continue
    set ln [lindex $line 1]
    foreach {opt val} [lrange $line 2 end] {
        put track.$ln.[string trimleft $opt -] $val "$TRK:make_tracks_${ln}_[string trimleft $opt -]"
    }
}

# ---- merged LEF: the MACROs we need --------------------------------------------
# macros: name -> list of lines; only the macros asked for are kept.
set want [concat [list [dict get $T tap_cell] sky130_fd_sc_hs__inv_1] [dict get $T fill_cells]]
set macros [dict create]
set cur ""
foreach line [split [slurp $MLEF] "\n"] {
    if {[string match "MACRO *" $line]} {
        set n [lindex $line 1]
        set cur [expr {$n in $want ? $n : ""}]
        if {$cur ne ""} { dict set macros $cur {} }
        continue
    }
    if {$cur eq ""} continue
    if {[string match "END $cur*" $line] && [string trim $line] eq "END $cur"} { set cur ""; continue }
    dict lappend macros $cur $line
}

proc _get {d a b} { expr {[dict exists $d $a $b] ? [dict get $d $a $b] : {}} }

# parse one macro: class, size, pin rects per layer, OBS rects per layer
proc macro_info {lines} {
    set info [dict create class "" w "" h "" pins {} obs {}]
    set ctx ""; set pin ""; set layer ""
    foreach line $lines {
        set w [regexp -all -inline {[^\s;]+} $line]
        if {![llength $w]} continue
        switch -- [lindex $w 0] {
            CLASS { if {$ctx eq ""} { dict set info class [lrange $w 1 end] } }
            SIZE  { if {$ctx eq ""} { dict set info w [lindex $w 1]; dict set info h [lindex $w 3] } }
            PIN   { set ctx pin; set pin [lindex $w 1]; set layer "" }
            OBS   { set ctx obs; set layer "" }
            LAYER { set layer [lindex $w 1] }
            RECT  {
                set r [lrange $w 1 4]
                if {$ctx eq "pin"} { dict set info pins $pin.$layer [concat [_get $info pins $pin.$layer] [list $r]] }
                if {$ctx eq "obs"} { dict set info obs $layer [concat [_get $info obs $layer] [list $r]] }
            }
            END   {
                if {$ctx eq "pin" && [lindex $w 1] eq $pin} { set ctx "" }
                if {$ctx eq "obs" && [llength $w] == 1} { set ctx "" }
            }
        }
    }
    return $info
}

proc near {a b} { expr {abs($a - $b) < 1e-6} }

# rect of a list whose y centre is at yc -> half height (or "none")
proc rail_hw {rects yc} {
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {[near [expr {($y1 + $y2) / 2.0}] $yc]} { return [expr {($y2 - $y1) / 2.0}] }
    }
    return none
}
# leftmost x1 of the rects centred at yc
proc rail_x1 {rects yc} {
    set m none
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {[near [expr {($y1 + $y2) / 2.0}] $yc] && ($m eq "none" || $x1 < $m)} { set m $x1 }
    }
    return $m
}

set rowh_p [lindex [dict get $plat row_h] 0]
set tapn [dict get $T tap_cell]
if {[dict exists $macros $tapn]} {
    set ti [macro_info [dict get $macros $tapn]]
    set pins [dict get $ti pins]; set obs [dict get $ti obs]
    set g {}; set v {}; set l {}; set m {}
    if {[dict exists $pins VGND.met1]} { set g [dict get $pins VGND.met1] }
    if {[dict exists $pins VPWR.met1]} { set v [dict get $pins VPWR.met1] }
    if {[dict exists $obs li1]}  { set l [dict get $obs li1] }
    if {[dict exists $obs mcon]} { set m [dict get $obs mcon] }
    put tap.class [dict get $ti class] "$MLEF:MACRO_${tapn}_CLASS"
    put tap.w     [dict get $ti w]     "$MLEF:MACRO_${tapn}_SIZE"
    put rail.m1.vgnd [rail_hw $g 0]       "$MLEF:MACRO_${tapn}_PIN_VGND_met1_RECT_about_y=0"
    put rail.m1.vpwr [rail_hw $v $rowh_p] "$MLEF:MACRO_${tapn}_PIN_VPWR_met1_RECT_about_y=$rowh_p"
    put rail.li.0    [rail_hw $l 0]       "$MLEF:MACRO_${tapn}_OBS_li1_RECT_about_y=0"
    put rail.li.h    [rail_hw $l $rowh_p] "$MLEF:MACRO_${tapn}_OBS_li1_RECT_about_y=$rowh_p"
    put rail.mcon.0  [rail_x1 $m 0]       "$MLEF:MACRO_${tapn}_OBS_mcon_first_x_at_y=0"
    put rail.mcon.h  [rail_x1 $m $rowh_p] "$MLEF:MACRO_${tapn}_OBS_mcon_first_x_at_y=$rowh_p"
} else {
    foreach k {tap.class tap.w rail.m1.vgnd rail.m1.vpwr rail.li.0 rail.li.h rail.mcon.0 rail.mcon.h} {
        put $k no_such_macro "$MLEF:MACRO_$tapn"
    }
}
# fill cells: the names of the table that exist as CLASS CORE SPACER macros
set found {}
foreach n [dict get $T fill_cells] {
    if {[dict exists $macros $n] &&
        [dict get [macro_info [dict get $macros $n]] class] eq "CORE SPACER"} { lappend found $n }
}
put fill_cells $found "$MLEF:MACROs_of_CLASS_CORE_SPACER"

# cell widths for the GDS edges (no boundary layer in the hs GDS)
set cellw [dict create]
foreach n [list sky130_fd_sc_hs__inv_1 $tapn] {
    if {![dict exists $macros $n]} { fail "$MLEF has no MACRO $n" }
    dict set cellw $n [dict get [macro_info [dict get $macros $n]] w]
}

# ---- GDS via KLayout ------------------------------------------------------------
set gtxt $outdir/platform_gds.txt
file delete $gtxt
if {[catch {exec klayout -b -r $DECK -rd gds=$GDS -rd out=$gtxt 2>@1} kout]} {
    fail "klayout $DECK failed:\n$kout"
}
if {![file exists $gtxt]} { fail "klayout $DECK wrote no $gtxt:\n$kout" }
set gds [dict create]      ;# cell.layer -> {n x1 y1 x2 y2}
foreach line [split [slurp $gtxt] "\n"] {
    if {[llength $line] != 7} continue
    dict set gds [lindex $line 0].[lindex $line 1] [lrange $line 2 end]
}
# gds value: field (x1 y1 x2 y2 or a computed edge) of cell.layer; a layer
# that is absent or not one polygon gives a word that cannot match
proc g {cell layer what} {
    set key $cell.$layer
    if {![dict exists $::gds $key]} { return "no_$layer" }
    lassign [dict get $::gds $key] n x1 y1 x2 y2
    if {$n == 0} { return "no_$layer" }
    if {$n != 1} { return "${n}_polygons" }
    set w [dict get $::cellw $cell]
    switch -- $what {
        x1 { return $x1 } y1 { return $y1 } x2 { return $x2 } y2 { return $y2 }
        ext_l   { return [expr {0 - $x1}] }
        ext_r   { return [expr {$x2 - $w}] }
        inset_l { return $x1 }
        inset_r { return [expr {$w - $x2}] }
    }
}
set inv sky130_fd_sc_hs__inv_1
proc gsrc {cell layer what} {
    set ld [dict get {nwell 64/20 nsdm 93/44 psdm 94/20 lvtn 125/44 npc 95/20} $layer]
    return "$::GDS:${cell}_${layer}_${ld}_$what"
}
foreach c [list $inv $tapn] {
    foreach what {y1 y2 ext_l ext_r} {
        put gds.$c.nwell.$what [g $c nwell $what] [gsrc $c nwell $what]
    }
}
foreach {layer what} {nsdm y1 nsdm y2 psdm y1 psdm y2 lvtn inset_l lvtn inset_r lvtn y1 npc y1} {
    put gds.$inv.$layer.$what [g $inv $layer $what] [gsrc $inv $layer $what]
}

# ---- the checks: key -> platform values it must equal ---------------------------
set checks {
    site_w      {site_w}
    row_h       {row_h}
    mfg_grid    {mfg_grid}
    m1_pitch    {pitch.met1}
    m1_offset   {track.met1.y_offset}
    li_pitch    {pitch.li1}
    li_offset   {track.li1.x_offset}
    m2_pitch    {pitch.met2}
    m2_offset   {track.met2.x_offset}
    rail_m1_hw  {rail.m1.vgnd rail.m1.vpwr}
    rail_li_hw  {rail.li.0 rail.li.h}
    rail_mcon_x {rail.mcon.0 rail.mcon.h}
    tap_w       {tap.w}
    fill_cells  {fill_cells}
}
dict set checks nwell_y1   [list gds.$inv.nwell.y1 gds.$tapn.nwell.y1]
dict set checks nwell_y2   [list gds.$inv.nwell.y2 gds.$tapn.nwell.y2]
dict set checks nwell_xext [list gds.$inv.nwell.ext_l gds.$inv.nwell.ext_r gds.$tapn.nwell.ext_l gds.$tapn.nwell.ext_r]
dict set checks nsdm_y1    [list gds.$inv.nsdm.y1]
dict set checks nsdm_y2    [list gds.$inv.nsdm.y2]
dict set checks psdm_y1    [list gds.$inv.psdm.y1]
dict set checks psdm_y2    [list gds.$inv.psdm.y2]
dict set checks lvtn_inset [list gds.$inv.lvtn.inset_l gds.$inv.lvtn.inset_r]
dict set checks lvtn_y1    [list gds.$inv.lvtn.y1]
dict set checks npc_y1     [list gds.$inv.npc.y1]
# tap_cell: the table names a macro; the platform must have it as a well tap
dict set checks tap_cell   {tap.class}
set expect_literal {tap_cell {CORE WELLTAP}}

# keys deliberately not read from the platform: key -> reason
set notread {}

proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [near $a $b] }
    return [expr {[list {*}$a] eq [list {*}$b]}]
}

set out {}; set errs {}
dict for {k tv} $T {
    if {[dict exists $notread $k]} {
        lappend out [list $k $tv - "not_read:[dict get $notread $k]" NOTREAD]
        continue
    }
    if {![dict exists $checks $k]} {
        lappend errs "ERROR: $tplname: platform key '$k' = $tv has no check in tech/platform.tcl (add one, or list it as not read with the reason)"
        lappend out [list $k $tv - unchecked MISMATCH]
        continue
    }
    # the value the platform must show for this key
    set want [expr {[dict exists $expect_literal $k] ? [dict get $expect_literal $k] : $tv}]
    set bad {}; set srcs {}; set pv ""
    foreach pk [dict get $checks $k] {
        if {![dict exists $plat $pk]} {
            set p not_found; set s "platform ($pk)"
        } else {
            lassign [dict get $plat $pk] p s
        }
        lappend srcs $s
        if {$pv eq ""} { set pv $p }
        if {![same $want $p]} {
            lappend bad [list $p $s]
            lappend errs "ERROR: $tplname: platform key '$k' = $tv, but $s says $p"
        }
    }
    if {[llength $bad]} {
        lassign [lindex $bad 0] p s
        lappend out [list $k $tv $p $s MISMATCH]
    } else {
        if {$k eq "tap_cell"} { set pv "$tv:[join $pv _]" }
        lappend out [list $k $tv $pv [join $srcs ,] OK]
    }
}

set f [open $outdir/platform.txt w]
foreach l $out { puts $f $l }
close $f

if {[llength $errs]} {
    foreach e $errs { puts stderr $e }
    puts stderr "platform: [llength $errs] mismatch(es) between $tplname and sky130hs; see $outdir/platform.txt"
    exit 1
}
puts "platform: [llength $out] keys of $tplname agree with sky130hs ($outdir/platform.txt)"
exit 0
