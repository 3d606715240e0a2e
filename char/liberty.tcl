# Liberty view of one corner, from the characterisation results
# (build/char/<corner>/<cell>.tcl, written by char/run.tcl) and the geometry
# records (area).  Fixed number formats, no dates: the same results give the
# same bytes.
#
#   tclsh char/liberty.tcl <corner> [out.lib]
#        (default build/views/trimsizer__<corner>.lib)
# environment: TS_ROOT, TS_BUILD
#
# Units as the sky130hs Liberty: ns, pF, V, mA, nW; internal power in pJ
# (pF x V^2) per transition: the energy the supply gives over the output
# edge, leakage taken off, and the load's C V^2 taken off the rising edge.
#
# What each power table holds, and how a flow adds them up (README,
# "Power"): an output pin's internal_power, one group per supply
# (related_pg_pin VPWR; a converter's second group VDDL), holds all the
# energy the cell draws from that supply over an output edge beyond the
# load's charge; the tool adds the net's switching energy C V^2 / 2 per
# toggle, from the pin capacitance and the wire, and the leakage.  Input
# pins carry no internal_power: every cell here has one input and its
# output switches on every input edge, so the cell's own supplies' energy
# over an input edge is in the output arcs already, and the energy the
# driver delivers into the pin is the driver's, booked as the net's
# switching energy (an input-pin table counted it twice).

set root  [expr {[info exists env(TS_ROOT)] ? $env(TS_ROOT) : [file normalize [file dirname [info script]]/..]}]
set build [expr {[info exists env(TS_BUILD)] ? $env(TS_BUILD) : "$root/build"}]
source $root/tech/template.tcl
source $root/gen/cells.tcl
source $root/char/corners.tcl

namespace eval lib {
    variable fmt {t %.6f c %.7f e %.7f p %.6f v %.4f}
}

proc lib::f {kind x} {
    variable fmt
    set s [format [dict get $fmt $kind] $x]
    # no negative zero
    if {[regexp {^-0\.0+$} $s]} { set s [string range $s 1 end] }
    return $s
}
proc lib::list_ {kind xs} { return [join [lmap x $xs {f $kind $x}] ", "] }

# a 7x7 table group
proc lib::table {o ind name tmpl kind res key scale} {
    upvar 1 $o out
    lappend out "$ind$name (\"$tmpl\") \{"
    lappend out "$ind    index_1(\"[list_ t [dict get $res slew_ns]]\");"
    lappend out "$ind    index_2(\"[list_ c [lmap x [dict get $res load_ff] {expr {$x * 1e-3}}]]\");"
    set rows {}
    foreach r [dict get $res $key] { lappend rows "\"[list_ $kind [lmap x $r {expr {$x * $scale}}]]\"" }
    lappend out "$ind    values([join $rows ", \\\n$ind           "]);"
    lappend out "$ind\}"
}

proc lib::expr_of {c} {
    set in [cells::get $c in]
    switch -- [cells::get $c func] {
        inv { return "(!$in)" }
        buf { return "($in)" }
        default { error "char/liberty.tcl: cell $c: no Liberty function for '[cells::get $c func]'" }
    }
}

# The table template names of a result's index sizes
proc lib::tsize {res} {
    return "[llength [dict get $res slew_ns]]x[llength [dict get $res load_ff]]"
}

# max_capacitance (pF): the load where the output transition, at the
# table's largest input slew, reaches that slew (the table's edge: a
# resizer that keeps transitions inside the index keeps loads below it),
# interpolated between load points of the characterisation; the largest
# load of the index when the transition stays below it.
proc lib::max_cap {c corner res} {
    set smax [lindex [dict get $res slew_ns] end]
    set loads [dict get $res load_ff]
    set best [lindex $loads end]
    foreach key {rise_transition fall_transition} {
        set row [lindex [dict get $res $key] end]
        if {[lindex $row 0] >= $smax} {
            error "char/liberty.tcl: $c at $corner: $key [lindex $row 0] ns at no load already reaches the largest slew $smax ns"
        }
        for {set j 1} {$j < [llength $row]} {incr j} {
            set t1 [lindex $row $j]
            if {$t1 >= $smax} {
                set t0 [lindex $row [expr {$j - 1}]]
                set l0 [lindex $loads [expr {$j - 1}]]
                set l1 [lindex $loads $j]
                set l [expr {$l0 + ($smax - $t0) / ($t1 - $t0) * ($l1 - $l0)}]
                set best [expr {min($best, $l)}]
                break
            }
        }
    }
    return [expr {$best * 1e-3}]
}

# the range (V) of a converter's input (what: in, VDDL) or output (out,
# VDDH) over the Liberty corners that hold it, its stated minimum VDDL
# included (the function checks at vddl "min" prove it)
proc lib::range {what c} {
    set vs {}
    if {$what eq "in" && [cells::get $c vddl_min] ne ""} { lappend vs [cells::get $c vddl_min] }
    foreach k [corners::names] {
        if {![corners::holds $k $c]} continue
        set kd [corners::get $k]
        if {$what eq "in"} {
            lappend vs [expr {[dict exists $kd vddl] ? [dict get $kd vddl] : $sim::vddl}]
        } else {
            lappend vs [dict get $kd vdd]
        }
    }
    set vs [lsort -real $vs]
    return [list [lindex $vs 0] [lindex $vs end]]
}

proc lib::cell {o c corner res area} {
    upvar 1 $o out
    set name [corners::lib_name $c $corner]
    set in  [cells::get $c in]
    set opin [cells::get $c out]
    set ls  [expr {[cells::get $c kind] eq "ls"}]
    set inv [expr {[cells::get $c func] eq "inv"}]
    set I "    "
    lappend out "${I}cell (\"$name\") \{"
    lappend out "$I    area : [f v $area];"
    if {![cells::released $c]} { lappend out "$I    dont_use : true;" }
    lappend out "$I    cell_footprint : \"[cells::get $c footprint][corners::get $corner suffix]\";"
    if {$ls} {
        lappend out "$I    is_level_shifter : true;"
        lappend out "$I    level_shifter_type : LH;"
        lassign [range in $c] a b
        lappend out "$I    input_voltage_range ([f v $a], [f v $b]);"
        lassign [range out $c] a b
        lappend out "$I    output_voltage_range ([f v $a], [f v $b]);"
    }
    set ll [dict get $res leak_lo]; set lh [dict get $res leak_hi]
    lappend out "$I    cell_leakage_power : [f p [expr {($ll + $lh) / 2.0}]];"
    foreach v [list $ll $lh] w [list "!$in" $in] {
        lappend out "$I    leakage_power () \{"
        lappend out "$I        value : [f p $v];"
        lappend out "$I        when : \"$w\";"
        lappend out "$I    \}"
    }
    # supply pins: the wells as bias pins, each named by its rail's
    # related_bias_pin (every name a pg_pin of the cell: the kit's defect
    # skywater-pdk #183 names one that is not); a converter's VPWR is the
    # row's rail (std_cell_main_rail), VDDL its second supply
    set pgs {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    if {$ls} { set pgs [linsert $pgs 0 VDDL primary_power] }
    foreach {p t} $pgs {
        lappend out "$I    pg_pin (\"$p\") \{"
        lappend out "$I        pg_type : \"$t\";"
        lappend out "$I        voltage_name : \"$p\";"
        if {$t in {nwell pwell}} { lappend out "$I        physical_connection : \"device_layer\";" }
        if {$p eq "VPWR"} { lappend out "$I        related_bias_pin : \"VPB\";" }
        if {$p eq "VGND"} { lappend out "$I        related_bias_pin : \"VNB\";" }
        if {$p eq "VPWR" && $ls} { lappend out "$I        std_cell_main_rail : true;" }
        lappend out "$I    \}"
    }
    # input
    lappend out "$I    pin (\"$in\") \{"
    lappend out "$I        direction : \"input\";"
    lappend out "$I        capacitance : [f c [dict get $res cap]];"
    lappend out "$I        rise_capacitance : [f c [dict get $res cap_rise]];"
    lappend out "$I        fall_capacitance : [f c [dict get $res cap_fall]];"
    lappend out "$I        max_transition : [f t [lindex [dict get $res slew_ns] end]];"
    if {$ls} {
        lappend out "$I        level_shifter_data_pin : true;"
        lappend out "$I        input_signal_level : \"VDDL\";"
        lappend out "$I        related_power_pin : \"VDDL\";"
    } else {
        lappend out "$I        related_power_pin : \"VPWR\";"
    }
    lappend out "$I        related_ground_pin : \"VGND\";"
    lappend out "$I    \}"
    # output
    lappend out "$I    pin (\"$opin\") \{"
    lappend out "$I        direction : \"output\";"
    lappend out "$I        function : \"[expr_of $c]\";"
    lappend out "$I        max_capacitance : [f c [max_cap $c $corner $res]];"
    lappend out "$I        power_down_function : \"[expr {$ls ? "(!VDDL+!VPWR+VGND)" : "(!VPWR+VGND)"}]\";"
    lappend out "$I        related_power_pin : \"VPWR\";"
    lappend out "$I        related_ground_pin : \"VGND\";"
    lappend out "$I        timing () \{"
    lappend out "$I            related_pin : \"$in\";"
    lappend out "$I            timing_sense : \"[expr {$inv ? "negative_unate" : "positive_unate"}]\";"
    lappend out "$I            timing_type : \"combinational\";"
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        table out "$I            " $k delay_[tsize $res] t $res $k 1.0
    }
    lappend out "$I        \}"
    set pp [list VPWR {rise_power fall_power}]
    if {$ls} { lappend pp VDDL {rise_power_vddl fall_power_vddl} }
    foreach {pg keys} $pp {
        lappend out "$I        internal_power () \{"
        lappend out "$I            related_pin : \"$in\";"
        lappend out "$I            related_pg_pin : \"$pg\";"
        foreach g {rise_power fall_power} k $keys {
            table out "$I            " $g power_[tsize $res] e $res $k 1.0
        }
        lappend out "$I        \}"
    }
    lappend out "$I    \}"
    lappend out "$I\}"
}

proc lib::write {corner path} {
    set k [corners::get $corner]
    set vdd [dict get $k vdd]
    set cl [corners::cells $corner]
    set havels 0
    foreach c $cl { if {[cells::get $c kind] eq "ls"} { set havels 1 } }
    set o {}
    set sup "VPWR [f v $vdd] V[expr {$havels ? ", converters from VDDL [f v [dict get $k vddl]] V" : ""}]"
    lappend o "/* trimsizer standard cells, corner $corner ([dict get $k fet], [dict get $k temp] C, $sup)."
    lappend o "   Generated by char/liberty.tcl from ngspice runs on the Magic extraction"
    lappend o "   with parasitic R and C (char/char.tcl); do not edit. */"
    lappend o "library (\"trimsizer__$corner\") \{"
    lappend o "    technology (\"cmos\");"
    # the library's version (VERSION), as the dist folder names it
    set vf [open $::root/VERSION]; set version [string trim [read $vf]]; close $vf
    lappend o "    revision : \"$version\";"
    lappend o "    delay_model : \"table_lookup\";"
    lappend o "    time_unit : \"1ns\";"
    lappend o "    voltage_unit : \"1V\";"
    lappend o "    current_unit : \"1mA\";"
    lappend o "    leakage_power_unit : \"1nW\";"
    lappend o "    pulling_resistance_unit : \"1kohm\";"
    lappend o "    capacitive_load_unit (1.0, \"pf\");"
    lappend o "    default_cell_leakage_power : 0.0;"
    lappend o "    default_fanout_load : 1.0;"
    lappend o "    default_inout_pin_cap : 0.0;"
    lappend o "    default_input_pin_cap : 0.0;"
    lappend o "    default_output_pin_cap : 0.0;"
    lappend o "    default_max_transition : [f t [lindex $char::slews end]];"
    lappend o "    input_threshold_pct_rise : 50.0;"
    lappend o "    input_threshold_pct_fall : 50.0;"
    lappend o "    output_threshold_pct_rise : 50.0;"
    lappend o "    output_threshold_pct_fall : 50.0;"
    lappend o "    slew_lower_threshold_pct_rise : 20.0;"
    lappend o "    slew_lower_threshold_pct_fall : 20.0;"
    lappend o "    slew_upper_threshold_pct_rise : 80.0;"
    lappend o "    slew_upper_threshold_pct_fall : 80.0;"
    lappend o "    slew_derate_from_library : 1.0;"
    lappend o "    nom_process : [f v [dict get $k process]];"
    lappend o "    nom_temperature : [f v [dict get $k temp]];"
    lappend o "    nom_voltage : [f v $vdd];"
    lappend o "    voltage_map (\"VPWR\", [f v $vdd]);"
    lappend o "    voltage_map (\"VPB\", [f v $vdd]);"
    if {$havels} {
        lappend o "    voltage_map (\"VDDH\", [f v $vdd]);"
        lappend o "    voltage_map (\"VDDL\", [f v [dict get $k vddl]]);"
    }
    lappend o "    voltage_map (\"VGND\", 0.0);"
    lappend o "    voltage_map (\"VNB\", 0.0);"
    lappend o "    operating_conditions (\"$corner\") \{"
    lappend o "        process : [f v [dict get $k process]];"
    lappend o "        temperature : [f v [dict get $k temp]];"
    lappend o "        voltage : [f v $vdd];"
    lappend o "    \}"
    lappend o "    default_operating_conditions : \"$corner\";"
    set ns [llength $char::slews]; set nl [llength $char::loads1]
    set i1 {}; for {set i 1} {$i <= $ns} {incr i} { lappend i1 $i }
    set i2 {}; for {set i 1} {$i <= $nl} {incr i} { lappend i2 $i }
    set i1 [join $i1 ", "]; set i2 [join $i2 ", "]
    lappend o "    lu_table_template (\"delay_${ns}x$nl\") \{"
    lappend o "        variable_1 : input_net_transition;"
    lappend o "        variable_2 : total_output_net_capacitance;"
    lappend o "        index_1 (\"$i1\");"
    lappend o "        index_2 (\"$i2\");"
    lappend o "    \}"
    lappend o "    power_lut_template (\"power_${ns}x$nl\") \{"
    lappend o "        variable_1 : input_transition_time;"
    lappend o "        variable_2 : total_output_net_capacitance;"
    lappend o "        index_1 (\"$i1\");"
    lappend o "        index_2 (\"$i2\");"
    lappend o "    \}"
    foreach c $cl {
        set p $::build/char/$corner/$c.tcl
        if {![file exists $p]} { error "$p: no characterisation of $c at $corner (run make char)" }
        source $p
        if {[dict get $res corner] ne $corner || [dict get $res cell] ne $c} { error "$p: holds [dict get $res cell] at [dict get $res corner]" }
        set g $::build/geom/$c.tcl
        if {![file exists $g]} { error "$g: no geometry record for $c (run make cells)" }
        source $g
        set area [expr {[dict get $geom width] * [dict get $geom height]}]
        lib::cell o $c $corner $res $area
    }
    lappend o "\}"
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -translation lf
    puts $f [join $o "\n"]
    close $f
    return [llength $cl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source $root/sim/bench.tcl
    source $root/char/char.tcl
    if {![llength $argv]} { puts stderr "usage: tclsh char/liberty.tcl <corner> \[out.lib\]"; exit 2 }
    set corner [lindex $argv 0]
    set outp [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$build/views/trimsizer__$corner.lib"}]
    set n [lib::write $corner $outp]
    puts "wrote $outp ($n cells)"
}
