# The trimsizer template: the ONE table of every fixed number the cells are
# built from.  Lengths in um.  Sourced by the generator (Magic), the checks,
# the benches, the loop and the view writers; nothing else holds a number of
# its own.
#
# Three kinds of entry:
#   platform  read back from the sky130hs LEF/tech LEF/GDS by tech/platform.tcl
#             at build time and compared with this table; a mismatch stops the
#             build (so cells keep abutting the hs rows).
#   rule      a sky130 periphery design rule (name as in the rule manual) that
#             the generator places by; Magic and KLayout DRC check the result.
#   plan      our own floorplan of the 3.33 um row, derived from the two above
#             (the derivation is written beside each value).

namespace eval tpl {
    variable T [dict create]

    # ---- platform (checked against sky130hs by tech/platform.tcl) ----------
    dict set T platform {
        site_w      0.48    ;# SITE unit width            (tech LEF)
        row_h       3.33    ;# SITE unit height           (tech LEF)
        mfg_grid    0.005   ;# MANUFACTURINGGRID          (tech LEF)
        m1_pitch    0.37    ;# met1 PITCH                 (tech LEF)
        m1_offset   0.185   ;# met1 track offset, y       (make_tracks.tcl)
        li_pitch    0.48    ;# li1 PITCH (vertical)       (tech LEF)
        li_offset   0.24    ;# li1 track offset, x        (make_tracks.tcl)
        m2_pitch    0.48    ;# met2 PITCH (vertical)      (tech LEF)
        m2_offset   0.24    ;# met2 track offset, x       (make_tracks.tcl)
        rail_m1_hw  0.245   ;# met1 rail half width about y=0 / y=row_h (tap LEF VGND/VPWR)
        rail_li_hw  0.085   ;# li1 rail half width        (tap LEF OBS li1)
        rail_mcon_x 0.155   ;# first rail mcon left edge, then every site_w (tap LEF OBS mcon)
        nwell_y1    1.66    ;# nwell bottom edge          (hs GDS, inv_1 and tap)
        nwell_y2    3.52    ;# nwell top edge             (hs GDS)
        nwell_xext  0.19    ;# nwell past the cell's left/right edge (hs GDS)
        nsdm_y1    -0.19    ;# nsdm band under the nfets  (hs GDS, inv_1)
        nsdm_y2     1.66
        psdm_y1     1.66    ;# psdm band over the pfets   (hs GDS, inv_1)
        psdm_y2     3.52
        lvtn_inset  0.19    ;# lvtn kept this far inside the cell's left/right edge (hs GDS)
        lvtn_y1     0.19    ;# lvtn bottom edge           (hs GDS)
        npc_y1      1.23    ;# npc band bottom edge       (hs GDS, inv_1): ours starts here so abutted bands overlap
        tap_cell    sky130_fd_sc_hs__tapvpwrvgnd_1
        tap_w       0.48
        fill_cells  {sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8}
    }

    # ---- devices ------------------------------------------------------------
    # Each kind's default device (the request's choice for speed) and its
    # fixed gate length; its minimum width is its flavour's (below).
    dict set T dev {
        n {model sky130_fd_pr__nfet_01v8_lvt magic nfetlvt l 0.15}
        p {model sky130_fd_pr__pfet_01v8 magic pfet l 0.15}
    }

    # ---- device flavours ----------------------------------------------------
    # Every flavour a topology may give a device (its parameter table's kind
    # fl, gen/stage.tcl): the kit model, Magic's device type, the implant that
    # makes it and the limits of its model bins.  dev n and dev p above are
    # each kind's default (the request's choice for speed).
    #   implant  lvtn: Magic writes LVTN around the device (its cifoutput
    #            grows nfetlvt/pfetlvt by lvtn.4b); hvtp likewise from
    #            pfethvt; "" (standard Vt): no Vt implant may reach it, so
    #            the row's lvtn band (paint::hints) keeps lvtn_diff_sp away
    #            from its diffusion.  Magic's DRC checks the spacings between
    #            flavours (lvtn.3a, lvtn.3b, lvtn.9, hvtp.4), the KLayout
    #            deck the implants' widths and spacings (lvtn.1a/2, hvtp.1/2),
    #            checks/vt.tcl that each device's implant in the GDS is its
    #            flavour's.
    #   lmin     shortest gate (um) of the model's bins; wmin the narrowest
    #            finger (um) and why; avoid: {W L} pairs (per finger) a
    #            flavour must not take, with the reason
    # wmin: the true minimum per finger.  The request asks for 0.36 um nfets
    # under areaid.standardc; that exception (difftap.2b) belongs to
    # nfet_01v8, not to nfet_01v8_lvt: the lvt model's smallest bin is
    # wmin=0.42e-6 (models_fet.spice) and Magic's sky130A tech rejects a
    # painted nfetlvt narrower than 0.42.  nfet_01v8 (a flavour the loop
    # may give a latch nfet) is held at 0.42 too: no cell uses the 0.36
    # exception, so one minimum serves every nfet.
    dict set T flavour {
        nfet_01v8_lvt {kind n magic nfetlvt implant lvtn lmin 0.15 wmin 0.42
                       why "lvt model bins start at W=0.42 (models_fet.spice); Magic rule 'nfetlvt width < 0.42'; the 0.36 um areaid.sc exception covers nfet_01v8 only"}
        nfet_01v8     {kind n magic nfet    implant ""   lmin 0.15 wmin 0.42
                       why "held at the lvt nfet's 0.42 (the areaid.sc exception to 0.36 is not used)"}
        pfet_01v8     {kind p magic pfet    implant ""   lmin 0.15 wmin 0.42
                       why "pfet_01v8 model bins start at W=0.42; difftap.2 transistor width 0.42"}
        pfet_01v8_hvt {kind p magic pfethvt implant hvtp lmin 0.15 wmin 0.42
                       why "pfet_01v8_hvt model bins start at W=0.42"
                       avoid {{0.42 0.5 "at W 0.42 / L 0.5 the hvt model leaks ~1000x its neighbouring sizes at ss (a bin artefact)"}}}
        pfet_01v8_lvt {kind p magic pfetlvt implant lvtn lmin 0.35 wmin 0.42
                       why "pfet_01v8_lvt model bins start at W=0.42"}
    }

    # ---- rules the generator places by (sky130 periphery rules) -------------
    dict set T rule {
        poly_w      0.15    ;# poly.1a
        poly_sp     0.21    ;# poly.2
        poly_ext    0.13    ;# poly.8   poly past diffusion (gate end cap)
        poly_diff   0.075   ;# poly.4   poly to unrelated diffusion
        diff_sp     0.27    ;# difftap.3
        diff_w      0.15    ;# difftap.1
        licon       0.17    ;# licon.1
        licon_sp    0.17    ;# licon.2
        licon_enc   0.04    ;# licon.5a diffusion around licon
        licon_enc2  0.06    ;# licon.5c ... on one of two adjacent sides
        licon_gate  0.055   ;# licon.11 licon to gate poly
        pc_enc      0.05    ;# licon.8  poly around poly-licon
        pc_enc2     0.08    ;# licon.8a ... on one of two adjacent sides
        pc_diff     0.19    ;# licon.14 poly-licon to (n) diffusion
        pc_pdiff    0.235   ;# licon.9 + psdm.5a: poly-licon to psdm 0.11, psdm around pdiff 0.125
        li_w        0.17    ;# li.1
        li_sp       0.17    ;# li.3
        li_enc2     0.08    ;# li.5     li1 past licon on one of two adjacent sides
        li_area     0.0561  ;# li.6
        mcon        0.17    ;# ct.1
        mcon_sp     0.19    ;# ct.2
        m1_w        0.14    ;# m1.1
        m1_sp       0.14    ;# m1.2
        m1_enc      0.03    ;# m1.4  met1 around mcon
        m1_enc2     0.06    ;# m1.5  ... on one of two adjacent sides
        m1_area     0.083   ;# m1.6
        via         0.15    ;# via.1a
        via_m1_enc  0.055   ;# via.4a
        via_m1_enc2 0.085   ;# via.5a
        m2_w        0.14    ;# m2.1
        m2_sp       0.14    ;# m2.2
        m2_enc      0.055   ;# m2.4
        m2_enc2     0.085   ;# m2.5
        m2_area     0.0676  ;# m2.6
        lvtn_enc    0.18    ;# lvtn.4b lvtn around the gate
        lvtn_diff_sp 0.235  ;# lvtn.3b lvtn to the diffusion of a device outside it
        vt_w        0.38    ;# lvtn.1a, hvtp.1 implant width
        vt_sp       0.38    ;# lvtn.2, hvtp.2 implant spacing
        nwell_pdiff 0.18    ;# nwell.5  nwell around pdiff
        nwell_ndiff 0.34    ;# diff/tap.9 ndiff to nwell
        nwell_sp    1.27    ;# nwell.2a nwell to nwell at another potential
    }

    # ---- plan: our row, all cells, in cell coordinates ----------------------
    dict set T plan {
        col_pitch   0.43    ;# contact column to column = licon + 2*licon_gate + poly_w
        col0        0.26    ;# first column centre = edge_diff + licon_enc + licon/2; within 0.02 of li1 track 0.24,
                            ;#   so the input pad holds an on-track mcon
        stage_gap   0.52    ;# column to column across a diffusion break = licon + 2*licon_enc + diff_sp
        edge_diff   0.135   ;# diffusion kept diff_sp/2 inside the cell edge (abutment)
        edge_poly   0.105   ;# poly kept poly_sp/2 inside
        edge_li     0.085   ;# li1 kept li_sp/2 inside
        edge_m1     0.07    ;# met1 kept m1_sp/2 inside
        ynb         0.37    ;# nfet diffusion bottom = lvtn_y1 + lvtn_enc (lvtn of a flipped neighbour row stays lvtn_sp away)
        ynt_max     1.10    ;# nfet diffusion top limit: output bar bottom - li_sp + licon_enc2
        ypt         3.09    ;# pfet diffusion top = row_h - (poly_ext + poly_sp/2): flipped row's poly stays poly_sp away
        ypb_min     1.985   ;# pfet diffusion bottom limit = pad top + pc_pdiff
        bar_y       1.295   ;# output bar centre, on met1 track 3
        pad_y       1.665   ;# poly-contact pad centre, on met1 track 4
        row_n       1.295   ;# split stages: nfet gate contact row (= bar_y: on met1 track 3)
        row_p       1.835   ;# split stages: pfet gate contact row = row_n + 2*(licon/2 + pc_enc2) + poly_sp
        row_p2      2.205   ;# a second pfet contact row (row_p + m1_pitch) for a split stage whose
                            ;#   pfet gate is routed on its own met1 row
        vddl_x      0.24    ;# converters: VDDL met2 strap centre = met2 track 0, so stacked converters line up
        vddl_w      0.26    ;# strap width = via + 2*m2_enc
        vddl_tap_y  2.405   ;# via to a VDDL pfet source on met1 track 6: its pad keeps m1_sp from the VPWR rail
        npc_y2      1.85    ;# npc band top = pad_y + licon/2 + npc enclosure 0.1 (band from npc_y1, full cell width)
        lvtn_y2     1.28    ;# lvtn top = ynt_max + lvtn_enc
        l_alt       {0.15 0.18 0.25 0.35 0.5 1.0} ;# gate lengths the loop may use for weak devices
    }
}

# tpl::get section key  ->  value
proc tpl::get {sec key} {
    variable T
    if {![dict exists $T $sec $key]} {
        error "template: no entry '$key' in section '$sec' (tech/template.tcl)"
    }
    return [dict get $T $sec $key]
}

# Strip the ';# comment' fields from the table sections once at load time:
# Tcl reads "a 1 ;# c" inside braces as words, so rebuild each section as a
# clean dict.
proc tpl::_clean {} {
    variable T
    foreach sec [dict keys $T] {
        if {$sec in {dev flavour}} continue
        set out [dict create]
        foreach line [split [dict get $T $sec] "\n"] {
            set i [string first ";#" $line]
            if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
            set line [string trim $line]
            if {$line eq ""} continue
            set k [lindex $line 0]
            set v [lrange $line 1 end]
            if {[llength $v] == 1} { set v [lindex $v 0] }
            dict set out $k $v
        }
        dict set T $sec $out
    }
}
tpl::_clean

# tpl::flavour model ?key?  ->  a flavour's record (or one field of it)
proc tpl::flavour {model {key ""}} {
    variable T
    if {![dict exists $T flavour $model]} {
        error "template: no device flavour '$model' (tech/template.tcl; flavours: [join [dict keys [dict get $T flavour]] {, }])"
    }
    set r [dict merge {avoid {}} [dict get $T flavour $model]]
    return [expr {$key eq "" ? $r : [dict get $r $key]}]
}
# the flavours of a device kind n|p, the kind's default first
proc tpl::flavours {kind} {
    variable T
    set d [dict get [get dev $kind] model]
    set out [list [string map {sky130_fd_pr__ ""} $d]]
    dict for {m r} [dict get $T flavour] {
        if {[dict get $r kind] eq $kind && $m ni $out} { lappend out $m }
    }
    return $out
}

# Grid helpers shared by every tool.
proc tpl::grid {} { return [tpl::get platform mfg_grid] }
# on_grid x: true when x is a whole number of manufacturing grid steps
proc tpl::on_grid {x} {
    set g [tpl::grid]
    set n [expr {$x / $g}]
    return [expr {abs($n - round($n)) < 1e-6}]
}
# snap x to the grid (nearest)
proc tpl::snap {x} {
    set g [tpl::grid]
    return [expr {round($x / $g) * $g}]
}

# Wall-clock milliseconds (Magic's interpreter hides 'clock').
proc tpl::ms {} { return [::tcl::clock::milliseconds] }
