# The cell list: every cell of the library, its topology and what the views
# need to know of it.  Read by the generator, the benches, the loop and the
# view writers (plain Tcl, no Magic).
#
#   topology  generator in gen/<topology>.tcl
#   stages    inverter stages (chain)
#   func      logic of the output: inv | buf
#   in, out   signal pin names
#   kind      row (1.8 V row cell) | ls (VDDL -> VDDH up-converter)
#   peer      the sky130hs cell of the same function and drive
#   footprint the Liberty cell_footprint: one per function family (the
#             kit's inv, buf, clkbuf, clkinv) and one per converter
#             topology, so a resizer swaps only true equivalents
#   roles     the extracted subcircuit's pins in order, by bench role
#             (A input, Y output, VPWR VGND VPB VNB, VDDL)
#   vddl_min  converters: the lowest VDDL the cell is made for (V), where
#             the loop sizes it and the function checks of the corners
#             whose vddl is "min" (char/corners.tcl) run it; "" (default):
#             made for the corners' own VDDL (1.26 V and its tolerance)
#   period_vmin  converters with a vddl_min: the bench period (s) of their
#             function checks at the corners whose vddl is "min" and of the
#             loop's steps there, where the corners' own (char/corners.tcl
#             period) is too short for them; "" (default): the corners'
#   family    converters: the circuit family the goals group them by
#             (dcvs: a cross-coupled pfet half latch; pass: a pass device
#             and keeper; mirror: a pfet current mirror fed by an input
#             nfet); "" for row cells
#   release   1 (default): the cell ships; 0: built, checked and
#             characterised like the others, but out of the release (the
#             DONT_USE list, lib/dont_use.txt; why: the goal rows of
#             reports/goals.tcl)

namespace eval cells {
    variable db [dict create]
    variable order {}
}

proc cells::add {name args} {
    variable db; variable order
    dict set db $name [dict merge {kind row in A roles {A Y VPWR VGND VPB VNB} release 1 vddl_min "" period_vmin "" family ""} $args]
    lappend order $name
}

foreach d {1 2 4 8 16} {
    cells::add trimsizer__inv_$d topology chain stages 1 func inv out Y drive $d peer sky130_fd_sc_hs__inv_$d footprint inv
}
foreach d {1 2 4 8 16} {
    cells::add trimsizer__buf_$d topology chain stages 2 func buf out X drive $d peer sky130_fd_sc_hs__buf_$d footprint buf
}
foreach d {2 4 8 16} {
    cells::add trimsizer__clkbuf_$d topology chain stages 2 func buf out X drive $d peer sky130_fd_sc_hs__clkbuf_$d footprint clkbuf
}
foreach d {4 8} {
    cells::add trimsizer__clkinv_$d topology chain stages 1 func inv out Y drive $d peer sky130_fd_sc_hs__clkinv_$d footprint clkinv
}

# Up-converters VDDL -> VDDH, non-inverting; peer: the kit's level shifter.
# The pass-gate converters (lspass, lskeep) are out of the release: they do
# not switch at ss -40 C, nor at ss 100 C with VDDL at 1.13 V (the pass
# device brings its node to 0.5 V only; goal corner_function).
foreach topo {lsdcvs lspass lskeep} rel {1 0 0} fam {dcvs pass pass} {
    foreach d {1 2 4} {
        cells::add trimsizer__${topo}_$d topology $topo func buf out X drive $d kind ls footprint $topo \
            roles {A Y VDDL VPWR VGND VPB VNB} release $rel family $fam \
            peer sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d
    }
}

# The DCVS converter made for low VDDL (lsdcvslv): the lsdcvs generator with
# an lvt input pfet (its VDDL source sits in the VDDH well) and hvt, longer
# latch pfets, sized by the loop at VDDL 0.8 V with every sweep corner in
# its guard; its own footprint (a 1.26 V DCVS may not stand in for it).
foreach d {1 2 4} {
    cells::add trimsizer__lsdcvslv_$d topology lsdcvs func buf out X drive $d kind ls footprint lsdcvslv \
        roles {A Y VDDL VPWR VGND VPB VNB} vddl_min 0.8 family dcvs \
        peer sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d
}

# The nfet-resistor-limited DCVS converter (lsnres, gen/lsnres.tcl): the
# DCVS with an nfet resistor (gate VDDH) and a weak always-on pfet in
# series between each latch pfet and its nfet, the pfet gates taken from
# the nfet side; made for low VDDL like lsdcvslv (sized by the loop at its
# vddl_min with every sweep corner in its guard), its own footprint.
foreach d {1 2 4} {
    cells::add trimsizer__lsnres_$d topology lsnres func buf out X drive $d kind ls footprint lsnres \
        roles {A Y VDDL VPWR VGND VPB VNB} vddl_min 0.8 family dcvs \
        peer sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d
}

# The diode-limited DCVS converter (lsdiode, gen/lsdiode.tcl): the DCVS with
# a diode-connected pfet between VPWR and each latch pfet's source, made for
# VDDL down to 0.8 V as lsdcvslv (sized there by the loop with the sweep
# corners in its guard, checked there in make sim); its own footprint.  Out
# of the release: q rises only to a diode drop below VDDH at first and then
# creeps up, so the output inverter leaks (68 nW at tt) and the rise delay
# depends on how long ago the last edge was: at VDDL 0.8 V its Liberty is
# 11 to 17 % off the re-simulation (char/libcheck.tcl, goal lib_accuracy).
foreach d {1 2 4} {
    cells::add trimsizer__lsdiode_$d topology lsdiode func buf out X drive $d kind ls footprint lsdiode \
        roles {A Y VDDL VPWR VGND VPB VNB} vddl_min 0.8 family dcvs release 0 \
        peer sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_$d
}

# The current-mirror converter made for VDDL down to 0.5 V (lsmirror): a
# pfet Wilson mirror fed by an nfet gated by A, its output pulled down
# through a pass nfet gated by VDDL from A (gen/lsmirror.tcl says why, and
# why one drive); sized by the loop at VDDL 0.5 V with every sweep corner
# in its guard; its own footprint.  At 0.5 V an edge takes up to tens of
# nanoseconds at -40 C, so its checks there run the sweep's period below
# 0.8 V (sim/vddl.tcl: 1 us), not the _vmin rows' 20 ns.  Out of the
# release: after an edge the mirror's diode node decays for tens of
# nanoseconds at -40 C, so the rise delay depends on the time since the
# last edge and its Liberty at ss -40 C is 12 to 26 % off the
# re-simulation (char/libcheck.tcl); it draws 143 nW at tt.
cells::add trimsizer__lsmirror_1 topology lsmirror func buf out X drive 1 kind ls footprint lsmirror \
    roles {A Y VDDL VPWR VGND VPB VNB} vddl_min 0.5 period_vmin 1e-6 family mirror release 0 \
    peer sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

proc cells::names {{kind ""}} {
    variable db; variable order
    if {$kind eq ""} { return $order }
    set out {}
    foreach c $order { if {[dict get $db $c kind] eq $kind} { lappend out $c } }
    return $out
}

# 1 when the cell ships (release), 0 when it is on the DONT_USE list
proc cells::released {name} { return [cells::get $name release] }

# the cells out of the release, in cell order
proc cells::dont_use {} {
    variable order
    return [lmap c $order {expr {[cells::released $c] ? [continue] : $c}}]
}

proc cells::get {name {key ""}} {
    variable db
    if {![dict exists $db $name]} {
        error "no cell '$name' in gen/cells.tcl (known: [join [cells::names] {, }])"
    }
    if {$key eq ""} { return [dict get $db $name] }
    return [dict get $db $name $key]
}

# Read a sizing file (sizing/<cell>.tcl): it sets the dict 'sizing' whose
# key 'params' holds the generator parameters.  Returns the params.
proc cells::read_sizing {name file} {
    if {![file exists $file]} {
        error "$file: cell $name: no sizing file"
    }
    set i [interp create -safe]
    if {[catch {$i invokehidden source $file} err]} {
        interp delete $i
        error "$file: cell $name: cannot read sizing: $err"
    }
    if {![$i eval {info exists sizing}]} {
        interp delete $i
        error "$file: cell $name: the file does not set 'sizing'"
    }
    set s [$i eval {set sizing}]
    interp delete $i
    if {[catch {dict size $s}] || ![dict exists $s params]} {
        error "$file: cell $name: 'sizing' has no 'params' entry"
    }
    if {[dict exists $s cell] && [dict get $s cell] ne $name} {
        error "$file: cell $name: the file is for cell '[dict get $s cell]'"
    }
    return [dict get $s params]
}
