# LVS as a gate (checks/lvs.tcl runs netgen, checks/lvsjudge.tcl judges):
# the port order every .subckt line must keep, a device just past the kit's
# netgen tolerance and one just within it, a report that is missing, empty,
# cut or garbled, and one cell failing among several.  The faults come from
# tests/faults/ (list.tcl); each is caught by LVS alone: the tests that
# plant a schematic fault also read this build's DRC and bench verdicts on
# the cell, which the fault cannot reach, and show that they pass it.

source $root/tests/faults/plant.tcl
source $root/char/corners.tcl
source $root/checks/lvslib.tcl
namespace eval lvst {}

# LVS of some cells on their extraction in the build: netgen
# (checks/lvs.tcl) with the schematics of folder `cdl` (default cdl/), then
# the judge (checks/lvsjudge.tcl).  {status summary output}: the judge's
# exit status, <d>/lvs_out/summary.txt and what the judge printed.
proc lvst::run {d cells {cdl ""}} {
    set e [list TS_CELLS=$cells TS_LAYOUT=$::build/lvs TS_OUT=$d/lvs_out]
    if {$cdl ne ""} { lappend e TS_CDL=$cdl }
    t::sh env {*}$e netgen -batch source $::root/checks/lvs.tcl
    set out [t::sh -status st env {*}$e tclsh $::root/checks/lvsjudge.tcl]
    return [list $st [t::read $d/lvs_out/summary.txt] $out]
}

# a copy of cdl/ in <d>/cdl with the fault `name` planted into the file of
# the cell its row names (or, with `ctl`, the fault's script run with
# those arguments instead: a control); returns the folder
proc lvst::cdl_with {d name {ctl ""}} {
    set cell [lindex [dict get [fault::row $name] args] 0]
    file delete -force $d/cdl
    file mkdir $d/cdl
    foreach f [glob $::root/cdl/*.cdl] { file copy $f $d/cdl/ }
    if {$ctl eq ""} {
        fault::plant $name $d/cdl/$cell.cdl -in $::root/cdl/$cell.cdl
    } else {
        t::sh tclsh [fault::path $name] $::root/cdl/$cell.cdl $d/cdl/$cell.cdl {*}$ctl
    }
    return $d/cdl
}

# DRC and the benches pass a schematic fault: they read the layout and its
# extraction, never the schematic, and the fault leaves both as built (it
# lives in a copy of cdl/, which only LVS reads).  So the verdicts this
# build's DRC and benches gave the cell are theirs on the fault, and are
# read here rather than run again: Magic drc(full) on the cell between taps
# and in the abutment array, the kit's KLayout deck (every rule group on),
# the post-layout bench at every corner CI runs for the cell (tt and ss
# among them).
proc lvst::drc_and_bench_pass {cell} {
    set m [rc::magic_counts $::build/drc/magic.txt]
    foreach a [list tb_$cell array] {
        t::assert {[dict exists $m $a] && [dict get $m $a] == 0} "$cell: Magic drc(full) on $a is not clean: the fault is not LVS's alone"
    }
    set k [t::read $::build/drc/klayout.txt]
    t::assert {[regexp {(?n)^total 0$} $k] && [regexp {categories (\d+)} $k -> nk] && $nk >= 50} "$cell: the KLayout deck is not clean: $k"
    set kind [cells::get $cell kind]
    set lines [regexp -all -inline -line "^$cell \\S+ \\S+.*$" [t::read $::build/sim/${kind}cells.check.txt]]
    set corners [lmap l $lines {lindex $l 1}]
    t::assert {"tt" in $corners && "ss" in $corners} "$cell: the bench ran at ($corners), not tt and ss"
    foreach l $lines { t::assert {[lindex $l 2] eq "PASS"} "$cell: the bench fails it: $l" }
}

# the tolerance of the kit's netgen setup on W and L of the MOS devices
# our cells use: {w W l L} (fractions), read from the setup file
proc lvst::kit_tolerance {} {
    set p $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
    set t [t::read $p]
    set a [string first "(MOS) transistors" $t]
    t::assert {$a >= 0} "$p: no MOS section"
    set e [string first "foreach dev \$devices" $t $a]
    set b [string first "\n\}\n" $t $e]
    set devs [regexp -all -inline {lappend devices (\S+)} [string range $t $a $e]]
    foreach d {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt} {
        t::assert {"lappend devices $d" in $devs} "$p: $d is not among the MOS devices"
    }
    set tols [regexp -all -inline {tolerance \{(\w) ([0-9.]+)\} \{(\w) ([0-9.]+)\}} [string range $t $e $b]]
    t::assert {[llength $tols] == 10} "$p: the MOS devices' tolerance lines are not the two expected"
    set d [dict create]
    foreach {- k1 v1 k2 v2} $tols { dict set d $k1 $v1; dict set d $k2 $v2 }
    t::assert {[lsort [dict keys $d]] eq {l w}} "$p: tolerance on [dict keys $d]"
    return $d
}

# ---- the port order -------------------------------------------------------

# the library states one port order per cell (gen/cells.tcl), which its
# Verilog module gives; LEF macro and Liberty cell hold the same pins (in
# the kit's own arrangement, which carries no position); the committed CDL
# and every extraction list it
test lvs_port_order_is_one_in_every_view {
    set v [t::read $root/lib/trimsizer.v]
    set lef [t::read $root/lib/trimsizer.lef]
    set libs {}
    foreach p [lsort [glob $root/lib/trimsizer__*.lib]] { lappend libs $p [t::read $p] }
    set n [dict create]
    foreach c [cells::names] {
        set want [lvslib::ports $c]
        # the one order: input, output, then the supplies of the cell list
        t::assert {[lrange $want 0 1] eq [list [cells::get $c in] [cells::get $c out]]} "$c: ports ($want)"
        set sup [expr {[cells::get $c kind] eq "ls" ? {VDDL VPWR VGND VPB VNB} : {VPWR VGND VPB VNB}}]
        t::assert {[lrange $want 2 end] eq $sup} "$c: supplies ([lrange $want 2 end]), not ($sup)"
        foreach m [list $c {*}[lmap s [corners::variants $c] {expr {$s eq "" ? [continue] : [corners::cell_name $c $s]}}]] {
            # Verilog: the module's port list, power pins included
            t::assert {[regexp "module $m \\((\[^;\]*)\\);" $v -> pl]} "lib/trimsizer.v: no module $m"
            set got [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub -all {`\w+ \w+|`endif} $pl ""]]
            t::assert {$got eq $want} "lib/trimsizer.v: module $m ($got), the library states ($want)"
            # LEF: the same pins
            set a [string first "MACRO $m\n" $lef]
            t::assert {$a >= 0} "lib/trimsizer.lef: no MACRO $m"
            set body [string range $lef $a [string first "END $m\n" $lef $a]]
            set pins [regexp -all -inline -line {^  PIN (\S+)$} $body]
            set pins [lmap {- p} $pins {set p}]
            t::assert {[lsort $pins] eq [lsort $want]} "lib/trimsizer.lef: MACRO $m pins ($pins), the library states ($want)"
            # each Liberty that holds it: the same pins
            foreach {p text} $libs {
                set a [string first "cell (\"$m\")" $text]
                if {$a < 0} continue
                set b [string first "\n    cell (" $text [expr {$a + 1}]]
                if {$b < 0} { set b [string length $text] }
                set pins [lmap {- p2} [regexp -all -inline {\m(?:pg_)?pin \("([^"]+)"\)} [string range $text $a $b]] {set p2}]
                t::assert {[lsort $pins] eq [lsort $want]} "[file tail $p]: cell $m pins ($pins), the library states ($want)"
                dict incr n [file tail $p]
            }
        }
        # the committed schematic and the build's extraction
        t::assert {[lvslib::subckt_ports $root/cdl/$c.cdl $c] eq $want} "cdl/$c.cdl: ([lvslib::subckt_ports $root/cdl/$c.cdl $c]), the library states ($want)"
        foreach x {lvs pex pexc} {
            set got [lvslib::subckt_ports $build/$x/$c.spice $c]
            t::assert {$got eq $want} "build/$x/$c.spice: ($got), the library states ($want)"
        }
    }
    # every committed Liberty held cells that were compared
    foreach {p text} $libs {
        t::assert {[dict exists $n [file tail $p]] && [dict get $n [file tail $p]] >= 3} "[file tail $p]: fewer than three cells compared"
    }
}

# the rule itself, on text: the same ports in another order fail, naming
# the cell and both orders; the stated order passes; a file without the
# line, or with it twice, cannot be judged and fails
test lvs_port_order_rule_on_text {
    set d [t::scratch lvs_port_rule]
    set c trimsizer__lsdcvs_1
    set ok $d/ok.cdl; set sw $d/sw.cdl; set none $d/none.cdl; set two $d/two.cdl
    set f [open $ok w]; puts $f "* a\n.SUBCKT $c A X VDDL\n+ VPWR VGND VPB VNB\nXM1 a b c d e W=1\n.ENDS"; close $f
    set f [open $sw w]; puts $f ".subckt $c A X VPWR VDDL VGND VPB VNB\n.ends"; close $f
    set f [open $none w]; puts $f ".SUBCKT trimsizer__lsdcvs_2 A X VDDL VPWR VGND VPB VNB\n.ENDS"; close $f
    set f [open $two w]; puts $f ".SUBCKT $c A X VDDL VPWR VGND VPB VNB\n.ENDS\n.SUBCKT $c A X VDDL VPWR VGND VPB VNB\n.ENDS"; close $f
    t::assert {[lvslib::port_order $c [list ok $ok]] eq ""} "the stated order (over a continuation line) failed: [lvslib::port_order $c [list ok $ok]]"
    set why [lvslib::port_order $c [list ok $ok sw $sw]]
    t::assert {$why eq "port order of $c: sw has (A X VPWR VDDL VGND VPB VNB), the library states (A X VDDL VPWR VGND VPB VNB)"} "swapped: $why"
    t::assert {[string match "port order of $c unread: $none: no .subckt line of $c" [lvslib::port_order $c [list none $none]]]} "no line: [lvslib::port_order $c [list none $none]]"
    t::assert {[string match "port order of $c unread: $two: 2 .subckt lines of $c" [lvslib::port_order $c [list two $two]]]} "two lines: [lvslib::port_order $c [list two $two]]"
    t::assert {[string match "port order of $c unread: $d/gone.cdl: no such file" [lvslib::port_order $c [list gone $d/gone.cdl]]]} "no file"
}

# two ports swapped in the .subckt line of a schematic: netgen, pairing
# pins by name, still reports a unique match; the judge fails the cell on
# the port order, naming it and both orders; DRC and the benches pass the
# cell; the same cell with the schematic as committed passes (the control)
proc lvst::ports_swapped {name} {
    lassign [dict get [fault::row $name] args] c p1 p2
    set d [t::scratch $name]
    set cdl [lvst::cdl_with $d $name]
    lassign [lvst::run $d $c $cdl] st s out
    t::assert {$st == 1} "$name: the LVS stage passed $c with $p1 and $p2 swapped: $out"
    set want [lvslib::ports $c]
    set i1 [lsearch $want $p1]; set i2 [lsearch $want $p2]
    set got [lreplace [lreplace $want $i1 $i1 $p2] $i2 $i2 $p1]
    t::assert {[regexp "(?n)^$c FAIL port order of $c: the schematic \\S+ has \\($got\\), the library states \\($want\\)$" $s]} "$name: the reason is not the port order alone: $s"
    # netgen alone misses it: its report is a whole, clean match
    t::assert {[lvslib::report $d/lvs_out/$c.out $c $want] eq ""} "$name: netgen's report fails too: [lvslib::report $d/lvs_out/$c.out $c $want]"
    lvst::drc_and_bench_pass $c
    # the control: the same path with cdl/ as committed
    lassign [lvst::run $d/control $c] st s out
    t::assert {$st == 0 && [regexp "(?n)^$c PASS$" $s]} "$name: the control (cdl/ as committed) fails: $s"
}
test lvs_fails_ports_swapped_row_signal { lvst::ports_swapped lvs_ports_row_signal }
test lvs_fails_ports_swapped_row_supply { lvst::ports_swapped lvs_ports_row_supply }
test lvs_fails_ports_swapped_ls_signal  { lvst::ports_swapped lvs_ports_ls_signal }
test lvs_fails_ports_swapped_ls_supply  { lvst::ports_swapped lvs_ports_ls_supply }

# ---- a device just past the tolerance, and just within it ---------------

# the fault `name` sets one device's W or L in the schematic a little past
# the kit's tolerance: LVS fails the cell with property errors on that
# property of that device alone, netgen's delta past its cutoff, which is
# the kit setup's; DRC and the benches pass the cell.  The control (the
# same script, value `ctl`) is within the tolerance and passes.
proc lvst::device_past {name ctl} {
    lassign [dict get [fault::row $name] args] c dev prop val
    set p [string tolower $prop]
    set tol [dict get [lvst::kit_tolerance] $p]
    # the value as built: the device in the schematic this build's LVS
    # filled from the sizing and matched with the layout
    set d [t::scratch $name]
    set filled $::build/lvs_out/cdl/$c.cdl
    t::assert {[regexp -line "^$dev \[^\\n\]*\\m$prop=(\[0-9.\]+)" [t::read $filled] -> built]} "$filled: no $dev $prop="
    # just past: netgen's delta (the difference over the mean) between the
    # tolerance and 1.5 times it; the control within 0.9 times it
    foreach {v lo hi what} [list $val $tol [expr {1.5 * $tol}] "the fault" $ctl 0 [expr {0.9 * $tol}] "the control"] {
        set delta [expr {abs($v - $built) / (($v + $built) / 2.0)}]
        t::assert {$delta > $lo && $delta <= $hi} "$name: $what's $prop $v against $built is a change of [format %.2f [expr {100 * $delta}]] %, not in ([expr {100 * $lo}] %, [expr {100 * $hi}] %\]"
    }
    if {$p eq "w"} { t::assert {abs($val / 0.005 - round($val / 0.005)) < 1e-6} "$name: W $val is off the 0.005 um grid" }
    # the fault: property errors, on this property, past the kit's cutoff
    set cdl [lvst::cdl_with $d $name]
    lassign [lvst::run $d $c $cdl] st s out
    t::assert {$st == 1} "$name: the LVS stage passed $c with $dev $prop=$val (built $built): $out"
    t::assert {[regexp "(?n)^$c FAIL property errors$" $s]} "$name: the reason is not property errors alone: $s"
    set rpt [t::read $d/lvs_out/$c.out]
    set errs [regexp -all -inline -line {^ (\w+) circuit1: ([0-9.]+) +circuit2: ([0-9.]+) +\(delta=([0-9.]+)%, cutoff=([0-9.]+)%\)} $rpt]
    t::assert {[llength $errs] == 6} "$name: netgen reports [expr {[llength $errs] / 6}] property errors, not one:\n$rpt"
    lassign $errs - q v1 v2 dpct cut
    t::assert {$q eq $p && $v1 == $built && $v2 == $val} "$name: the property error is on $q ($v1 against $v2), not $p ($built against $val)"
    t::assert {$dpct > $cut && abs($cut - 100 * $tol) < 1e-9} "$name: delta $dpct %, cutoff $cut % (the kit's [expr {100 * $tol}] %)"
    lvst::drc_and_bench_pass $c
    # the control, through the same script and the same LVS
    set cdl [lvst::cdl_with $d/control $name [list $c $dev $prop $ctl]]
    lassign [lvst::run $d/control $c $cdl] st s out
    t::assert {$st == 0 && [regexp "(?n)^$c PASS$" $s]} "$name: the control ($dev $prop=$ctl, within the tolerance) fails: $s"
    t::assert {![regexp {circuit1: .*circuit2:} [t::read $d/control/lvs_out/$c.out]]} "$name: the control's report shows a property difference"
}
# trimsizer__inv_2's nfet (W 1.27 um, two fingers) 1.2 % wider and
# narrower, controls 0.8 %; trimsizer__lsdcvs_1's input nfet (L 0.15 um)
# 1.3 % longer and shorter, controls 0.8 %
test lvs_fails_width_just_past_tolerance_wider   { lvst::device_past lvs_w_wide 1.28 }
test lvs_fails_width_just_past_tolerance_narrower { lvst::device_past lvs_w_narrow 1.26 }
test lvs_fails_length_just_past_tolerance_longer  { lvst::device_past lvs_l_long 0.1512 }
test lvs_fails_length_just_past_tolerance_shorter { lvst::device_past lvs_l_short 0.1488 }

# README's LVS section gives the kit's tolerance
test lvs_readme_states_the_kit_tolerance {
    set tol [lvst::kit_tolerance]
    set r [t::read $root/README.md]
    set a [string first "\n## LVS\n" $r]
    t::assert {$a >= 0} "README.md has no section '## LVS'"
    set sec [string range $r $a [string first "\n## " $r [expr {$a + 5}]]]
    foreach p {w l} {
        set pct [expr {100 * [dict get $tol $p]}]
        t::assert {[regexp "[string toupper $p] and L|W and [string toupper $p]" $sec] && [regexp "[format %g $pct] %" $sec]} "README's LVS section does not give the kit's $p tolerance [format %g $pct] %"
    }
    t::assert {[regexp {sky130A_setup\.tcl} $sec]} "README's LVS section does not name the kit's netgen setup"
    t::assert {[regexp {port order} $sec]} "README's LVS section does not state the port-order rule"
}

# ---- the report: missing, empty, cut, garbled ----------------------------

# a copy of the build's LVS output for some cells (reports, filled
# schematics), for the judge alone
proc lvst::copy_out {d cells} {
    file mkdir $d/lvs_out/cdl
    foreach c $cells {
        file copy $::build/lvs_out/$c.out $d/lvs_out/$c.out
        file copy $::build/lvs_out/cdl/$c.cdl $d/lvs_out/cdl/$c.cdl
    }
}
proc lvst::judge {d cells} {
    set out [t::sh -status st env TS_CELLS=$cells TS_LAYOUT=$::build/lvs TS_OUT=$d/lvs_out tclsh $::root/checks/lvsjudge.tcl]
    return [list $st [t::read $d/lvs_out/summary.txt] $out]
}
# the judge on the copy, the report of trimsizer__inv_2 damaged by `damage`
# (a script run in the test), among two undamaged cells: the stage fails,
# naming that cell alone for `reason`; the copy undamaged passes
proc lvst::report_fails {name damage reason} {
    set d [t::scratch lvs_report_$name]
    set cells {trimsizer__inv_1 trimsizer__inv_2 trimsizer__lsdcvs_1}
    lvst::copy_out $d $cells
    lassign [lvst::judge $d $cells] st s out
    t::assert {$st == 0 && [regexp -all {(?n)^\S+ PASS$} $s] == 3} "the undamaged copy fails: $out"
    set c trimsizer__inv_2
    uplevel 1 [list set rpt $d/lvs_out/$c.out]
    uplevel 1 $damage
    lassign [lvst::judge $d $cells] st s out
    t::assert {$st == 1} "the judge passed a $name report: $out"
    t::assert {[regexp "(?n)^lvs: 3 cells, 1 failed: $c$" $out]} "the judge does not name $c alone: $out"
    t::assert {[regexp "(?n)^$c FAIL .*$reason" $s]} "$c: not failed for '$reason': $s"
    t::assert {[regexp -all {(?n)^trimsizer__(inv_1|lsdcvs_1) PASS$} $s] == 2} "the other cells do not pass: $s"
}
test lvs_fails_on_a_missing_report {
    lvst::report_fails missing { file delete $rpt } {no netgen report}
}
test lvs_fails_on_an_empty_report {
    lvst::report_fails empty { close [open $rpt w] } {the netgen report \S+ is empty}
}
test lvs_fails_on_a_report_cut_short {
    lvst::report_fails cut { fault::plant lvs_report_cut $rpt.cut -in $rpt; file rename -force $rpt.cut $rpt } {the netgen report \S+ is cut short}
}
test lvs_fails_on_a_garbled_report {
    lvst::report_fails garbled { fault::plant lvs_report_garbled $rpt.g -in $rpt; file rename -force $rpt.g $rpt } {unparsed lines in \S+}
}
# the report's last line alone gone (its closing '.'): still cut short
test lvs_fails_on_a_report_without_its_last_line {
    lvst::report_fails lastline {
        set t [t::read $rpt]
        set f [open $rpt w]; puts -nonewline $f [string range $t 0 [string last "\n." $t]]; close $f
    } {cut short \(it does not end}
}
# nothing to judge is no pass
test lvs_judge_with_no_output_folder_fails {
    set d [t::scratch lvs_judge_none]
    set out [t::sh -status st env TS_CELLS=trimsizer__inv_1 TS_OUT=$d/none tclsh $root/checks/lvsjudge.tcl]
    t::assert {$st == 2 && [regexp {no LVS output folder} $out]} "judged a folder that is not there ($st): $out"
    set out [t::sh -status st env TS_CELLS=trimsizer__inv_9 TS_OUT=$d tclsh $root/checks/lvsjudge.tcl]
    t::assert {$st == 2 && [regexp {no cell 'trimsizer__inv_9'} $out]} "judged an unknown cell ($st): $out"
}

# ---- one cell of many -----------------------------------------------------

# netgen and the judge over four cells, one with its signal ports swapped
# in the schematic: the stage fails and names that cell alone; the others
# pass in the same run
test lvs_one_damaged_cell_among_many_fails_the_stage_naming_it {
    set d [t::scratch lvs_one_of_many]
    set cdl [lvst::cdl_with $d lvs_ports_row_signal]
    set cells {trimsizer__inv_1 trimsizer__inv_2 trimsizer__buf_1 trimsizer__lsdcvs_1}
    lassign [lvst::run $d $cells $cdl] st s out
    t::assert {$st == 1} "the stage passed: $out"
    t::assert {[regexp {(?n)^lvs: 4 cells, 1 failed: trimsizer__inv_2$} $out]} "the stage does not name trimsizer__inv_2 alone: $out"
    foreach c $cells {
        set want [expr {$c eq "trimsizer__inv_2" ? "FAIL port order" : "PASS"}]
        t::assert {[regexp "(?n)^$c $want" $s]} "$c: not $want: $s"
    }
}
