# Topology "chain": a chain of CMOS inverter stages on one row.
# inv and clkinv are one stage, buf and clkbuf two.  After toolkit.tcl's
# device generators: _defaults, _check, _draw.
#
# Parameters: the table chain::_params below (one flat dict, widths in um,
# totals over all fingers).
#
# Floorplan of a stage (cell coordinates, all from tech/template.tcl):
#   contact columns c_k = x0 + k*pitch, k = 0..nf; gates between them.
#   Even columns are sources (li1 straps to the rails), odd columns drains
#   (one li1 strap from the nfet to the pfet contacts).  The drains join on a
#   horizontal li1 bar on met1 track bar_y; the gates join on a poly strap
#   at pad_y with the poly contact over column 0, whose li1 pad is the
#   stage's input (a strapped stage, st<i> 1: a poly contact over every
#   source column, the input and the drains also on met1, gen/stage.tcl).
#   A stage's bar runs right to the next stage's pad; stages are separated
#   by a diffusion break.

namespace eval chain {}

# The parameter table (gen/stage.tcl, "the parameter table"): per stage i
#   nf<i>   fingers of the stage
#   nfn<i>  optional: the nfets in the first nfn<i> of them (a pull-up heavy
#           stage, e.g. a balanced clock inverter)
#   wn<i> wp<i>  the nfet and pfet widths, totals over their fingers
#   st<i>   optional switch (default 0): 1 straps the stage on met1, a poly
#           contact over every source column joined on the pad's met1 track
#           and the drains joined on the output bar's (gen/stage.tcl); the
#           poly strap alone costs a wide stage its input's RC
proc chain::_params {cell} {
    set t {}
    set row0 [list 0]
    for {set i 1} {$i <= [cells::get $cell stages]} {incr i} {
        lappend t [list nf$i nf [dict create dev n default 1]] \
                  [list nfn$i nf [dict create dev n le nf$i opt 1 default 1]] \
                  [list wn$i w [dict create dev n nf [list nfn$i nf$i] row $row0 pair wp$i default 0.42]] \
                  [list wp$i w [dict create dev p nf [list nf$i] row $row0 default 0.63]] \
                  [list st$i sw [dict create opt 1 default 0]]
    }
    return $t
}
proc chain::_defaults {cell} {
    return [stage::defaults [_params $cell]]
}

# Check a parameter dict.  Raises an error naming the source file, the cell,
# the parameter, its value and the limit.
proc chain::_check {cell src p} {
    return [stage::check_params "$src: cell $cell" $p [_params $cell]]
}

# Width of the cell in um (whole sites) for a parameter dict, without painting.
proc chain::width {cell p} {
    return [lindex [chain::_place [cells::get $cell stages] $p] 0]
}

# Column placement: returns {W stages_info} where stages_info is a list of
# {x0 nf pitch} per stage and W the cell width.
proc chain::_place {stages p} {
    set l [dict get [tpl::get dev n] l]
    set pitch [paint::pitch $l]
    set x [tpl::get plan col0]
    set info {}
    for {set i 1} {$i <= $stages} {incr i} {
        set nf [dict get $p nf$i]
        lappend info [list $x $nf $pitch]
        set xlast [expr {$x + $nf * $pitch}]
        set x [expr {$xlast + [tpl::get plan stage_gap]}]
    }
    set W [stage::cell_width $xlast [expr {[lindex $info end 0] + $pitch}]]
    return [list $W $info]
}

proc chain::_draw {cell p} {
    set stages  [cells::get $cell stages]
    set in_pin  [cells::get $cell in]
    set out_pin [cells::get $cell out]
    set l [dict get [tpl::get dev n] l]
    lassign [_place $stages $p] W info
    paint::rails $W
    paint::wells $W
    paint::hints $W

    for {set i 1} {$i <= $stages} {incr i} {
        lassign [lindex $info [expr {$i - 1}]] x0 nf pitch
        set in  [expr {$i == 1 ? $in_pin : "n[expr {$i - 1}]"}]
        set out [expr {$i == $stages ? $out_pin : "n$i"}]
        set nfn [expr {[dict exists $p nfn$i] ? [dict get $p nfn$i] : $nf}]
        set st [stage::draw [dict create x0 $x0 nf $nf nfn $nfn ln $l lp $l \
                    wn [expr {[dict get $p wn$i] / double($nfn)}] \
                    wp [expr {[dict get $p wp$i] / double($nf)}] \
                    gn $in gp $in sn VGND sp VPWR dn $out dp $out \
                    strap [stage::value [_params $cell] $p st$i]]]
        set pad [stage::in_pad $in $x0]
        if {$i < $stages} {
            set bar [stage::out_bar $out $st [lindex $info $i 0]]
        } else {
            set bar [stage::out_bar $out $st]
        }
        if {$i == 1} { paint::port $in_pin 1 locali {*}$pad input signal }
        if {$i == $stages} { paint::port $out_pin 2 locali {*}$bar output signal }
    }
    paint::rec_finish [dict create $in_pin {input signal} $out_pin {output signal}]
    paint::device_hints $W
    chain::_ports $W
    return $W
}

# Supply and body ports, in the order of our CDL: A Y VPWR VGND VPB VNB
proc chain::_ports {W} {
    set h  [tpl::get platform row_h]
    set hm [tpl::get platform rail_m1_hw]
    paint::port VPWR 3 metal1 0 [expr {$h - $hm}] $W [expr {$h + $hm}] inout power
    paint::port VGND 4 metal1 0 [expr {-$hm}] $W $hm inout ground
    paint::port VPB  5 nwell 0 [tpl::get platform nwell_y1] $W $h inout power
    paint::port VNB  6 pwell 0 0 $W [tpl::get platform nwell_y1] inout ground
}
