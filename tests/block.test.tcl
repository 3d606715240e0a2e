# The routed two-domain block (make block; block/run.tcl).  The first tests
# read the flow's results in build/block; the last three damage a copy and
# show that the same checks then fail.

source $root/block/plan.tcl
namespace eval blk {
    # the results of block/run.tcl (TS_BUILD as for the flow)
    variable B [plan::build]
    variable magic "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc"
}

proc blk::need {f} {
    if {![file exists $f]} { error "$f missing: run make block" }
    return $f
}
proc blk::kv {p} {
    set d [dict create]
    foreach line [split [t::read [blk::need $p]] "\n"] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> k v]} {
            if {[llength $v] == 1} { set v [lindex $v 0] }
            dict lappend d $k $v
        }
    }
    return $d
}

# LVS verdict read from netgen's own report: "" when the top cell matches
# uniquely with no property error anywhere and the pins match, else why not
proc blk::lvs_problem {dir} {
    set text [t::read [blk::need $dir/lvs.out]]
    set why {}
    if {![regexp {Final result: Circuits match uniquely\.} $text]} { lappend why "no unique match" }
    if {[regexp {with property errors|Property errors were found|cells had property errors} $text]} { lappend why "property errors" }
    if {[regexp {failed pin matching|Netlists do not match} $text]} { lappend why "netlists or pins differ" }
    return [join $why ", "]
}
# Magic drc(full) count on the flattened block
proc blk::magic_count {dir} {
    if {![regexp {^total (\d+)} [t::read [blk::need $dir/magic_drc.txt]] -> n]} { error "$dir/magic_drc.txt: no total" }
    return $n
}
# KLayout: total and categories through checks/lyrdb.tcl
proc blk::klayout_count {dir} {
    t::sh -status st tclsh $::root/checks/lyrdb.tcl [blk::need $dir/klayout.lyrdb] $dir/klayout.chk
    set d [blk::kv $dir/klayout.chk]
    if {[dict get $d categories] < 50} { error "KLayout deck checked only [dict get $d categories] rule categories" }
    return [dict get $d total]
}
# STA: every island instance on the 1.26 V Liberty and a reported path
# through the island that passes 1.26 V cells; "" or the reason
proc blk::sta_problem {dir} {
    set d [blk::kv [blk::need $dir/sta.txt]]
    set why {}
    if {[dict get $d binding_errors] != 0} { lappend why "[dict get $d binding_errors] cells bound to the wrong Liberty" }
    if {[dict get $d island_cells_1v26] != 16} { lappend why "[dict get $d island_cells_1v26] island cells at 1.26 V, not 16" }
    if {[llength [dict get $d island_path_1v26_cells]] == 0} { lappend why "the path through the island passes no 1.26 V cell" }
    set paths [t::read [blk::need $dir/sta_paths.txt]]
    if {![regexp {u_isl/\S+ \(trimsizer__\S+_1v26\)} $paths]} { lappend why "no 1.26 V island cell on a reported path" }
    return [join $why "; "]
}

# a scratch build folder holding a copy of some of the block's results
# (<dir>/block) and the cells' GDS (<dir>/gds, linked), for a rerun of some
# steps on a planted fault: the block's scripts work in <TS_BUILD>/block
proc blk::copy {name files} {
    variable B
    set d [t::scratch $name]
    file mkdir $d/block
    foreach f $files { file copy [blk::need $B/$f] $d/block/$f }
    file link -symbolic $d/gds [file normalize [file dirname $B]/gds]
    return $d
}
proc blk::run_in {dir args} {
    return [t::sh env TS_BUILD=$dir {*}$args]
}

test block_routes {
    set steps [blk::kv $blk::B/steps.txt]
    t::assert {[lindex [dict get $steps route] 0 0] eq "ok"} "route step: [dict get $steps route]"
    set fl [blk::kv $blk::B/flow.txt]
    t::assert {[dict get $fl route_drc] == 0} "detailed route left [dict get $fl route_drc] violations"
    set nc [llength [plan::get converters]]
    t::assert {[dict get $fl vddl_bars] == $nc} "VDDL bars to the converters: [dict get $fl vddl_bars], not $nc"
    # placement in the routed DEF: island cells inside the island, the
    # converters in their column, nothing of VDDH in the island
    set def [t::read [blk::need $blk::B/block.def]]
    set x1 [expr {round([plan::get isl_x1] * 1000)}]
    set cx [expr {round([plan::get col_x] * 1000)}]
    set n 0; set orients {}
    foreach {- inst master x y o} [regexp -all -inline {\n    - (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (\S+)} $def] {
        incr n
        if {[string match u_isl/* $inst]} {
            t::assert {$x < $x1} "island cell $inst at x=$x, outside the island"
            t::assert {[string match *_1v26 $master]} "island cell $inst is $master, not a 1.26 V cell"
        } elseif {$inst in [plan::get converters]} {
            t::assert {$x == $cx} "converter $inst at x=$x, not in the column at $cx"
            lappend orients $o
        } elseif {![string match TAP_ISL_* $inst] && ![string match FILLER_* $inst]} {
            t::assert {$x >= $cx} "VDDH cell $inst at x=$x, inside the island or the gap"
        }
    }
    t::assert {$n > 100} "only $n placed components in $blk::B/block.def"
    t::assert {[lsort -unique $orients] eq {FS N}} "converter column orientations [lsort -unique $orients]: rows should alternate"
}

test block_uses_every_cell {
    # counted in the routed netlist OpenROAD wrote, not in block/block.v
    set v [t::read [blk::need $blk::B/block.v]]
    set missing {}
    foreach c [cells::names] {
        set n [llength [regexp -all -inline "\n\\s*$c\\s" $v]]
        if {$n == 0} { lappend missing "$c (1.8 V)" }
        if {[cells::get $c kind] eq "row"} {
            set n [llength [regexp -all -inline "\n\\s*${c}_1v26\\s" $v]]
            if {$n == 0} { lappend missing "${c}_1v26 (island)" }
        }
    }
    t::assert {[llength $missing] == 0} "not in the routed block: [join $missing {, }]"
}

test block_drc_zero_both_tools {
    # the merged GDS carries its routing where the decks look
    set ly [blk::kv $blk::B/layers.txt]
    foreach {ld lname} {68/20 met1 69/20 met2 70/20 met3 71/20 met4 72/20 met5 67/20 li1 65/20 diff 66/20 poly 64/20 nwell} {
        t::assert {[dict exists $ly $ld] && [dict get $ly $ld] > 0} "merged GDS: no $lname ($ld) shapes"
    }
    set n [blk::magic_count $blk::B]
    t::assert {$n == 0} "Magic drc(full) on the flattened block: $n errors ($blk::B/magic_drc.txt)"
    set n [blk::klayout_count $blk::B]
    t::assert {$n == 0} "KLayout sky130A_mr.drc on the block: $n errors ($blk::B/klayout.chk)"
}

test block_lvs_unique_match {
    set why [blk::lvs_problem $blk::B]
    t::assert {$why eq ""} "block LVS: $why ($blk::B/lvs.out)"
    # and the gate's own verdict (the report read whole, the port order)
    t::assert {[t::read [blk::need $blk::B/lvs.txt]] ne "" && [string match "result PASS\n*" [t::read $blk::B/lvs.txt]]} "block LVS: [t::read $blk::B/lvs.txt]"
    # every cell of ours was compared with its CDL as a subcircuit
    set text [t::read $blk::B/lvs.out]
    foreach c [cells::names] {
        t::assert {[regexp "Device classes $c and $c are equivalent" $text]} "block LVS: $c not compared with its CDL"
    }
}

test block_sta_island_at_1v26 {
    set why [blk::sta_problem $blk::B]
    t::assert {$why eq ""} "block STA: $why"
    # the island's library really is the 1.26 V one
    set lib [t::read [plan::view tt_1v26]]
    t::assert {[regexp {nom_voltage : 1\.26} $lib]} "[plan::view tt_1v26]: nom_voltage is not 1.26"
}

# --- the checks catch damage -------------------------------------------

# the converters' straps left unjoined to the island grid (the fault
# block_straps_unjoined: the via2s onto the straps taken out of the routed
# DEF): LVS must fail
test block_lvs_catches_unjoined_vddl_straps {
    set d [blk::copy block_unjoined {block_lvs.v}]
    fault::plant block_straps_unjoined $d/block/block_lvs.def -in [blk::need $blk::B/block_lvs.def]
    blk::run_in $d {*}$blk::magic $::root/block/gds.tcl < /dev/null
    blk::run_in $d {*}$blk::magic $::root/block/magic.tcl < /dev/null
    blk::run_in $d netgen -batch source $::root/block/lvs.tcl
    set why [blk::lvs_problem $d/block]
    t::assert {$why ne ""} "LVS passed a block whose converter straps are not joined to VDDL"
}

# one of our cells' schematics with two ports swapped in its .SUBCKT line
# (the fault block_ports_swap, in a copy of cdl/ the block's LVS reads):
# netgen, pairing pins by name, still matches; the block's LVS fails on
# the port order, naming the cell and both orders.  The control: the same
# copy with cdl/ as committed passes.
test block_lvs_catches_ports_swapped_in_a_schematic {
    set d [blk::copy block_ports {block_lvs.v lvs}]
    set c trimsizer__buf_4
    blk::run_in $d netgen -batch source $::root/block/lvs.tcl
    t::assert {[string match "result PASS\n*" [t::read $d/block/lvs.txt]]} "the undamaged copy fails: [t::read $d/block/lvs.txt]"
    file mkdir $d/cdl
    foreach f [glob $::root/cdl/*.cdl] { file copy $f $d/cdl/ }
    fault::plant block_ports_swap $d/cdl/$c.cdl -in $::root/cdl/$c.cdl
    blk::run_in $d env TS_CDL=$d/cdl netgen -batch source $::root/block/lvs.tcl
    set r [t::read $d/block/lvs.txt]
    t::assert {[regexp "(?n)^result FAIL port order of $c: the schematic \\S+ has \\(X A VPWR VGND VPB VNB\\), the library states \\(A X VPWR VGND VPB VNB\\)$" $r]} "the block's LVS did not fail on the port order of $c alone: $r"
    t::assert {[blk::lvs_problem $d/block] eq ""} "netgen's report fails too: [blk::lvs_problem $d/block]"
}

# a converter moved into the well gap (the fault block_well_gap: its VDDH
# nwell 0.58 um from the island's VDDL nwell): both DRC tools must count
# errors
test block_drc_catches_well_gap {
    set d [blk::copy block_gap {}]
    fault::plant block_well_gap $d/block/block_lvs.def -in [blk::need $blk::B/block_lvs.def]
    blk::run_in $d {*}$blk::magic $::root/block/gds.tcl < /dev/null
    blk::run_in $d {*}$blk::magic $::root/block/magic.tcl < /dev/null
    set b $d/block
    set nm [blk::magic_count $b]
    t::assert {$nm > 0} "Magic drc(full) found nothing with a converter in the well gap"
    t::assert {[regexp -nocase {well} [t::read $b/magic_drc.txt]]} "Magic: no well rule among [t::read $b/magic_drc.txt]"
    t::sh sh -c "cd $b && klayout -b -r $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$b/block.gds -rd top_cell=[plan::get top] -rd report=$b/klayout.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 > $b/klayout.log 2>&1"
    set nk [blk::klayout_count $b]
    t::assert {$nk > 0} "KLayout found nothing with a converter in the well gap"
    t::assert {[regexp {nwell\.2a} [t::read $b/klayout.chk]]} "KLayout: no nwell.2a among [t::read $b/klayout.chk]"
}

# the island cells under their 1.8 V names (the fault block_island_1v8):
# the STA check must fail
test block_sta_catches_island_at_1v8 {
    set d [blk::copy block_1v8 {block.spef}]
    file mkdir $d/block/views
    foreach f [glob -nocomplain $blk::B/views/*] { file copy $f $d/block/views/ }
    fault::plant block_island_1v8 $d/block/block.v -in [blk::need $blk::B/block.v]
    blk::run_in $d sta -no_init -exit $::root/block/sta.tcl
    set why [blk::sta_problem $d/block]
    t::assert {$why ne ""} "the STA check passed a block whose island cells are at 1.8 V"
}

# block/README.md's snippets are lines the flow runs (block/*.tcl, block.v):
# a snippet that drifts from the flow fails
test block_readme_snippets_are_in_the_flow {
    set src ""
    foreach f [glob $root/block/*.tcl $root/block/block.v] { append src [t::read $f] "\n" }
    set src [join [lmap l [split $src \n] {string trim $l}] \n]
    set n 0
    foreach {- body} [regexp -all -inline {```\n(.*?)```} [t::read $root/block/README.md]] {
        if {[string match "make *" $body]} continue
        foreach line [split [string trim $body] \n] {
            set l [string trim $line]
            if {$l eq ""} continue
            t::assert {[string first "\n$l\n" "\n$src\n"] >= 0} "block/README.md: '$l' is not a line of block/"
            incr n
        }
    }
    t::assert {$n >= 15} "block/README.md: only $n snippet lines"
}
