# Paint primitives shared by every topology generator (Magic Tcl).
# Every coordinate is in um and is checked against the manufacturing grid;
# every spacing comes from tech/template.tcl.  A generator calls these and
# nothing paints behind their back, so the geometry record (pins, obstructions)
# that the LEF writer reads is complete.

namespace eval paint {
    variable rec {}        ;# geometry record of the cell being drawn
    variable cell ""
}

proc paint::R {sec key} { return [tpl::get $sec $key] }

# um -> Magic "box values" argument, refusing off-grid coordinates
proc paint::_um {v} {
    if {![tpl::on_grid $v]} {
        error "paint: coordinate $v um is off the [tpl::grid] um grid (cell $paint::cell)"
    }
    return [format %.3fum [tpl::snap $v]]
}

proc paint::box {x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    ::magic::box values [_um $x1] [_um $y1] [_um $x2] [_um $y2]
}

# paint a rectangle of a Magic layer
proc paint::rect {layer x1 y1 x2 y2} {
    paint::box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

# a single square contact (licon/mcon/via) centred at (cx, cy).  Magic's
# via1 type is drawn with its via.4a border (the cut is made inside it).
proc paint::cut {layer cx cy} {
    switch -- $layer {
        ndc - pdc - pc - nsc - psc { set s [R rule licon] }
        mcon   { set s [R rule mcon] }
        via    { set s [expr {[R rule via] + 2 * [R rule via_m1_enc]}] }
        default { error "paint::cut: unknown contact layer $layer" }
    }
    set h [expr {$s / 2.0}]
    rect $layer [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    # mcon and via cuts go in the record (LEF OBS), at their cut size
    if {$layer in {mcon via}} {
        set c [expr {[R rule $layer] / 2.0}]
        rec_obs $layer [expr {$cx - $c}] [expr {$cy - $c}] [expr {$cx + $c}] [expr {$cy + $c}]
    }
}

# Centres of a stack of cuts of size s, pitch s+sp, inside [y1, y2]
# (cut edges inside), centred in the span, snapped to the grid.
proc paint::stack {y1 y2 s sp} {
    set span [expr {$y2 - $y1}]
    set n [expr {int(floor(($span + $sp) / ($s + $sp) + 1e-9))}]
    if {$n < 1} { return {} }
    set used [expr {$n * $s + ($n - 1) * $sp}]
    set y0 [tpl::snap [expr {$y1 + ($span - $used) / 2.0 + $s / 2.0}]]
    # keep the snapped stack inside the span
    if {$y0 - $s / 2.0 < $y1 - 1e-9} { set y0 [expr {$y0 + [tpl::grid]}] }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$y0 + $i * ($s + $sp)}] }
    return $out
}

# ---- geometry record (read by the LEF writer) -------------------------------
proc paint::rec_reset {name} {
    variable rec; variable cell
    set rec [dict create name $name pins {} obs {}]
    set cell $name
}
# The record names layers as the LEF does and holds coordinates on the grid.
proc paint::_lef_layer {layer} {
    return [string map {locali li1 metal1 met1 metal2 met2 metal3 met3} $layer]
}
proc paint::_g {args} {
    set out {}
    foreach v $args { lappend out [format %.3f [tpl::snap $v]] }
    return $out
}
proc paint::rec_pin {name dir use layer x1 y1 x2 y2} {
    variable rec
    dict lappend rec pins [list $name $dir $use [_lef_layer $layer] {*}[_g $x1 $y1 $x2 $y2]]
}
proc paint::rec_obs {layer x1 y1 x2 y2} {
    variable rec
    dict lappend rec obs [list [_lef_layer $layer] {*}[_g $x1 $y1 $x2 $y2]]
}
proc paint::rec_set {key val} { variable rec; dict set rec $key $val }
# Device areas for the LEF's antenna data: a gate finger's channel
# (W x L, um2) on its gate net, and a diffusion region (um2) on the net of
# its contact column, each with the device kind n|p.  The record holds them
# as "gates" and "diffs" lists of {net kind area}.
proc paint::rec_gate {net kind w l} {
    variable rec
    dict lappend rec gates [list $net $kind [format %.6f [expr {$w * $l}]]]
}
proc paint::rec_diff {net kind area} {
    variable rec
    dict lappend rec diffs [list $net $kind [format %.6f $area]]
}

# A shape of a net: painted and recorded with its net; rec_finish turns the
# shapes of the cell's signal pins into pin shapes and the rest into
# obstructions.
proc paint::net {net layer x1 y1 x2 y2} {
    variable rec
    rect $layer $x1 $y1 $x2 $y2
    dict lappend rec nets [list $net $layer $x1 $y1 $x2 $y2]
}
# pins: dict pin -> {dir use}
proc paint::rec_finish {pins} {
    variable rec
    if {![dict exists $rec nets]} return
    foreach s [dict get $rec nets] {
        lassign $s net layer x1 y1 x2 y2
        if {[dict exists $pins $net]} {
            lassign [dict get $pins $net] dir use
            rec_pin $net $dir $use $layer $x1 $y1 $x2 $y2
        } else {
            rec_obs $layer $x1 $y1 $x2 $y2
        }
    }
    dict unset rec nets
}

# Label a port.  idx orders the ports in the extracted subcircuit.
proc paint::port {name idx layer x1 y1 x2 y2 class use} {
    paint::box $x1 $y1 $x2 $y2
    ::magic::label $name c $layer
    ::magic::port $name make $idx
    ::magic::port $name class $class
    ::magic::port $name use $use
}

# ---- the row: rails, wells, implants, area id ---------------------------------
# Rails on met1 and li1 with an mcon per site, as the hs tap cell has them.
proc paint::rails {w} {
    set h   [R platform row_h]
    set hm  [R platform rail_m1_hw]
    set hl  [R platform rail_li_hw]
    set s   [R platform site_w]
    set x0  [R platform rail_mcon_x]
    set mc  [R rule mcon]
    foreach {y net} [list 0 VGND $h VPWR] {
        rect metal1 0 [expr {$y - $hm}] $w [expr {$y + $hm}]
        rect locali 0 [expr {$y - $hl}] $w [expr {$y + $hl}]
        for {set x $x0} {$x + $mc <= $w + 1e-9} {set x [expr {$x + $s}]} {
            cut mcon [expr {$x + $mc / 2.0}] $y
        }
        rec_pin $net inout [expr {$net eq "VGND" ? "ground" : "power"}] met1 \
            0 [expr {$y - $hm}] $w [expr {$y + $hm}]
        rec_obs li1 0 [expr {$y - $hl}] $w [expr {$y + $hl}]
    }
}

# nwell over the pfet half (past the cell's sides as hs does), pwell under the
# nfet half for the substrate label, and the row's bodies as ports.
proc paint::wells {w {npidx 0}} {
    set e [R platform nwell_xext]
    set y1 [R platform nwell_y1]
    set y2 [R platform nwell_y2]
    rect nwell [expr {-$e}] $y1 [expr {$w + $e}] $y2
    rect pwell 0 [R platform nsdm_y1] $w $y1
}

# Implants, lvtn, npc and areaid.sc as mask hints, so that an abutted row
# has the continuous bands of the hs rows (Magic alone would draw each
# device's implant with gaps).  MASKHINTS_* take the rectangle as separate
# arguments; given with a "um" suffix they do not depend on Magic's units.
proc paint::hint {name x1 y1 x2 y2 args} {
    set v {}
    foreach c [concat [list $x1 $y1 $x2 $y2] $args] { lappend v [_um $c] }
    ::magic::property $name {*}$v
}

# npc: a full-width band like the hs cells' (so abutted bands overlap), and
# for a poly contact outside the band a patch from its npc enclosure down or
# up to the band (a gap under npc.2 would remain otherwise).  Called once the
# cell's poly contacts are drawn.
proc paint::npc_hints {w} {
    variable rec
    set b1 [R platform npc_y1]
    set b2 [R plan npc_y2]
    set e [expr {[R rule licon] / 2.0 + 0.1}]
    set rects [list 0 $b1 $w $b2]
    if {[dict exists $rec pcs]} {
        foreach pc [dict get $rec pcs] {
            lassign $pc x y
            if {$y - $e >= $b1 - 1e-9 && $y + $e <= $b2 + 1e-9} continue
            lappend rects [expr {$x - $e}] [expr {min($y - $e, $b2)}] [expr {$x + $e}] [expr {max($y + $e, $b1)}]
        }
    }
    hint MASKHINTS_NPC {*}$rects
}
proc paint::hints {w} {
    set h [R platform row_h]
    hint MASKHINTS_NSDM 0 [R platform nsdm_y1] $w [R platform nsdm_y2]
    hint MASKHINTS_PSDM 0 [R platform psdm_y1] $w [R platform psdm_y2]
    set ins [R platform lvtn_inset]
    hint MASKHINTS_LVTN $ins [R platform lvtn_y1] [expr {$w - $ins}] [R plan lvtn_y2]
    hint MASKHINTS_STDCELL 0 0 $w $h
    hint FIXED_BBOX 0 0 $w $h
}
# lvtn: the band over the nfet half (hints, above, as the hs cells have it)
# less the x-spans of every standard-Vt nfet's diffusion (the record's novt,
# from stage::draw) grown by lvtn_diff_sp; a piece left narrower than the
# implant's minimum width is dropped (the lvt gates keep their own LVTN,
# which Magic grows around each nfetlvt).  Called once the devices are
# drawn; a cell of lvt nfets only keeps the band.
proc paint::lvtn_hint {w} {
    variable rec
    if {![dict exists $rec novt]} return
    set ins [R platform lvtn_inset]
    set sp [R rule lvtn_diff_sp]
    set spans [list [list $ins [expr {$w - $ins}]]]
    foreach r [dict get $rec novt] {
        lassign $r x1 - x2 -
        set a [expr {$x1 - $sp}]; set b [expr {$x2 + $sp}]
        set out {}
        foreach s $spans {
            lassign $s s1 s2
            if {$b <= $s1 || $a >= $s2} { lappend out $s; continue }
            if {$a > $s1} { lappend out [list $s1 $a] }
            if {$b < $s2} { lappend out [list $b $s2] }
        }
        set spans $out
    }
    set rects {}
    foreach s $spans {
        lassign $s s1 s2
        if {$s2 - $s1 < [R rule vt_w] - 1e-9} continue
        lappend rects $s1 [R platform lvtn_y1] $s2 [R plan lvtn_y2]
    }
    if {[llength $rects]} {
        hint MASKHINTS_LVTN {*}$rects
    } else {
        ::magic::property MASKHINTS_LVTN ""
    }
}
# the hints that depend on the drawn devices: npc and lvtn
proc paint::device_hints {w} {
    npc_hints $w
    lvtn_hint $w
}

# ---- devices -------------------------------------------------------------------
# Column pitch for a gate length l: licon + 2*licon_gate + l
proc paint::pitch {l} {
    return [expr {[R rule licon] + 2 * [R rule licon_gate] + $l}]
}

# A diffusion strip of one device kind (n|p) spanning columns xa..xb (contact
# column centres), from y1 to y2.
proc paint::diff {kind xa xb y1 y2} {
    set e [expr {[R rule licon] / 2.0 + [R rule licon_enc]}]
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] [expr {$xa - $e}] $y1 [expr {$xb + $e}] $y2
}

# One gate finger of length l centred at xc over diffusion y1..y2 of kind n|p:
# the device layer over the channel (Magic's type of flavour fl, tech/
# template.tcl; "" = the kind's default), poly end caps beyond it.
proc paint::gate {kind xc l y1 y2 {cap_lo 1} {cap_hi 1} {fl ""}} {
    set h [expr {$l / 2.0}]
    set ext [R rule poly_ext]
    set magic [expr {$fl eq "" ? [dict get [tpl::get dev $kind] magic] : [tpl::flavour $fl magic]}]
    rect poly [expr {$xc - $h}] [expr {$y1 - ($cap_lo ? $ext : 0)}] [expr {$xc + $h}] [expr {$y2 + ($cap_hi ? $ext : 0)}]
    rect $magic [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
}
# A device region without a Vt implant (a standard-Vt nfet's diffusion):
# the lvtn band keeps away from it (lvtn_hint)
proc paint::rec_novt {x1 y1 x2 y2} {
    variable rec
    dict lappend rec novt [list $x1 $y1 $x2 $y2]
}

# A contact column at xc on diffusion y1..y2 of kind n|p: licon cuts with
# li1 over them, li1 past the end cuts by li_enc2 (li.5).  The li1 stays
# inside [lilo, lihi] when given (room left for other li1), so the cuts do.
# Returns {lo hi}, the li1 extent.
proc paint::dcol {kind xc y1 y2 {lilo ""} {lihi ""}} {
    set s  [R rule licon]
    set e2 [R rule licon_enc2]
    set le [R rule li_enc2]
    set a [expr {$y1 + $e2}]
    set b [expr {$y2 - $e2}]
    if {$lilo ne ""} { set a [expr {max($a, $lilo + $le)}] }
    if {$lihi ne ""} { set b [expr {min($b, $lihi - $le)}] }
    set ys [stack $a $b $s [R rule licon_sp]]
    if {![llength $ys]} { error "paint: no room for a contact on diffusion $y1..$y2 at x=$xc (cell $paint::cell)" }
    set t [expr {$kind eq "n" ? "ndc" : "pdc"}]
    foreach y $ys { cut $t $xc $y }
    set lo [expr {[lindex $ys 0] - $s / 2.0 - $le}]
    set hi [expr {[lindex $ys end] + $s / 2.0 + $le}]
    rect locali [expr {$xc - $s / 2.0}] $lo [expr {$xc + $s / 2.0}] $hi
    return [list $lo $hi]
}

# A poly contact at (xc, yc): licon cut, poly around it (pc_enc2 in y,
# pc_enc in x) and li1 over it.  Returns the poly pad {x1 y1 x2 y2}.
proc paint::pcpad {xc yc} {
    set h [expr {[R rule licon] / 2.0}]
    set px [expr {$h + [R rule pc_enc]}]
    set py [expr {$h + [R rule pc_enc2]}]
    rect poly [expr {$xc - $px}] [expr {$yc - $py}] [expr {$xc + $px}] [expr {$yc + $py}]
    cut pc $xc $yc
    variable rec
    dict lappend rec pcs [list $xc $yc]
    return [list [expr {$xc - $px}] [expr {$yc - $py}] [expr {$xc + $px}] [expr {$yc + $py}]]
}

# Nearest li1 track x at or right of x
proc paint::track_x_at_or_after {x} {
    set p [R platform li_pitch]; set o [R platform li_offset]
    set k [expr {int(ceil(($x - $o) / $p - 1e-9))}]
    return [tpl::snap [expr {$o + $k * $p}]]
}
proc paint::is_track_x {x} {
    set p [R platform li_pitch]; set o [R platform li_offset]
    set n [expr {($x - $o) / $p}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# ---- met1 routing, met2 straps ---------------------------------------------------
# A met1 bar of a net at height y joining mcons at each x (every (x, y) must
# lie on an li1 shape of the same net: LVS checks that it does).  met1 past
# the end cuts by m1_enc2, above and below by m1_enc; a lone cut gets a pad
# large enough for m1.6.
proc paint::m1bar {net y xs} {
    set h  [expr {[R rule mcon] / 2.0}]
    set e  [R rule m1_enc]
    set e2 [R rule m1_enc2]
    set xs [lsort -real $xs]
    foreach x $xs { cut mcon $x $y }
    set x1 [expr {[lindex $xs 0] - $h - $e2}]
    set x2 [expr {[lindex $xs end] + $h + $e2}]
    set hy [expr {$h + $e}]
    if {($x2 - $x1) * 2 * $hy < [R rule m1_area]} {
        set hy [expr {$h + $e2}]
    }
    net $net metal1 $x1 [expr {$y - $hy}] $x2 [expr {$y + $hy}]
}

# A via from met1 to a met2 strap at (x, y), with its met1 pad (which also
# holds an mcon at the same point when mcon is 1).
proc paint::via_m2 {net x y {mcon 1}} {
    set hv [expr {[R rule via] / 2.0}]
    set hx [expr {max($hv + [R rule via_m1_enc], [R rule mcon] / 2.0 + [R rule m1_enc2])}]
    set hy [expr {max($hv + [R rule via_m1_enc2], [R rule mcon] / 2.0 + [R rule m1_enc])}]
    if {$mcon} { cut mcon $x $y }
    cut via $x $y
    net $net metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A met2 strap across the whole row at x (a power pin of its own)
proc paint::strap_m2 {net x w} {
    net $net metal2 [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] [R platform row_h]
}
