# What an ORFS design on sky130hs must not map to, with the reason, and the
# files of the dist folder's orfs/ (written by dist/dist.tcl):
#   orfs/config.mk     ADDITIONAL_LEFS/LIBS/GDS, DONT_USE_CELLS (one line
#                      per pattern, its reason on the line), the two
#                      synthesis cells the platform sets with `=`, and the
#                      floorplan hook
#   orfs/dont_use.tcl  PRE_FLOORPLAN_TCL: set_dont_use before floorplan's
#                      repair_timing (ORFS sets it only from placement on)
# The one table of the library's DONT_USE: dontuse::kit and dontuse::ours.
# A cell of ours marked not released (gen/cells.tcl key `release 0`, or
# `dont_use : true` in a Liberty) is added with that reason.

namespace eval dontuse {
    # the platform's Liberty corner: ORFS sky130hs reads tt_025C_1v80 only
    variable platform_corner tt_025C_1v80
    # sky130hs cells whose function our row cells give (the resizer picks
    # buffers and inverters by function, not by name)
    variable kit {
        sky130_fd_sc_hs__inv_*    "inverter: trimsizer__inv_* replace it"
        sky130_fd_sc_hs__clkinv_* "clock inverter: trimsizer__clkinv_* replace it"
        sky130_fd_sc_hs__buf_*    "buffer: trimsizer__buf_* replace it"
        sky130_fd_sc_hs__clkbuf_* "clock buffer: trimsizer__clkbuf_* replace it (CTS)"
        sky130_fd_sc_hs__bufbuf_* "buffer by function: the resizer would pick it instead of trimsizer__buf_*"
        sky130_fd_sc_hs__bufinv_* "inverter by function: the resizer would pick it instead of trimsizer__inv_*"
    }
    # every released up-converter, one pattern per footprint (rows, below)
    variable converter "up-converter, X = A from a VDDL input: needs VDDL on its met2 strap; instantiate it at a domain crossing, never map logic to it"
    # ours, by pattern
    variable ours {
        trimsizer__*_1v26   "1.26 V island twin (no 1.80 V timing): instantiate it by name in a VDDL voltage area (block/README.md)"
        trimsizer__lspass_* "not recommended: does not switch at ss -40 C, rises 4x slower than the kit level shifter (reports/levelshifters.md)"
        trimsizer__lskeep_* "not recommended: does not switch at ss -40 C, rises 4x slower than the kit level shifter (reports/levelshifters.md)"
    }
    # the platform sets these with `=` after the design config: ours, forced
    # with `override` (or give them on the make command line)
    variable synth {
        MIN_BUF_CELL_AND_PORTS {trimsizer__buf_4 A X}
        ABC_DRIVER_CELL        trimsizer__buf_1
    }
}

# every {pattern reason} for DONT_USE_CELLS
proc dontuse::rows {libs} {
    variable kit; variable ours; variable converter
    set rows {}
    foreach {p r} $kit { lappend rows $p $r }
    foreach {p r} $ours { lappend rows $p $r }
    foreach c [cells::names ls] {
        if {![cells::released $c]} continue
        set p trimsizer__[cells::get $c footprint]_*
        if {$p ni $rows} { lappend rows $p $converter }
    }
    # cells marked not released, and not already covered by a pattern
    foreach c [cells::names] {
        set why ""
        if {![cells::released $c]} {
            set why "not released (gen/cells.tcl)"
        }
        foreach l $libs {
            set f [open $l]; set t [read $f]; close $f
            set re {cell \("?CELL"?\) \{[^\}]*?dont_use : true}
            if {[regexp [string map [list CELL $c] $re] $t]} {
                set why "dont_use in [file tail $l]"
            }
        }
        if {$why eq ""} continue
        set covered 0
        foreach {p r} $rows { if {[string match $p $c]} { set covered 1 } }
        if {!$covered} { lappend rows $c $why }
    }
    return $rows
}

proc dontuse::config_mk {version libs macros} {
    variable platform_corner; variable synth
    set o "# trimsizer $version: ORFS platform fragment for sky130hs.\n"
    append o "# Include it from a design config.mk:  include <this folder>/orfs/config.mk\n"
    append o "TRIMSIZER_HOME := \$(abspath \$(dir \$(lastword \$(MAKEFILE_LIST)))/..)\n"
    append o "export ADDITIONAL_LEFS += \$(TRIMSIZER_HOME)/lef/trimsizer.lef\n"
    set plib ""
    foreach l $libs {
        if {[file tail $l] eq "trimsizer__$platform_corner.lib"} { set plib [file tail $l] }
    }
    if {$plib eq ""} { fail "dist: no Liberty for the platform corner $platform_corner" }
    append o "export ADDITIONAL_LIBS += \$(TRIMSIZER_HOME)/lib/$plib\n"
    foreach l $libs {
        if {[file tail $l] ne $plib} { append o "# other corner: \$(TRIMSIZER_HOME)/lib/[file tail $l]\n" }
    }
    append o "export ADDITIONAL_GDS += \$(TRIMSIZER_HOME)/gds/trimsizer.gds\n"
    foreach {p r} [rows $libs] {
        append o [format "export DONT_USE_CELLS += %-26s # %s\n" $p $r]
    }
    append o "# the platform sets these two with `=` after the design config; override keeps ours\n"
    foreach {v val} $synth {
        append o "override export $v = $val\n"
    }
    append o "# floorplan's repair_timing runs before ORFS calls set_dont_use: this hook calls it first\n"
    append o "export PRE_FLOORPLAN_TCL ?= \$(TRIMSIZER_HOME)/orfs/dont_use.tcl\n"
    return $o
}

proc dontuse::hook {} {
    return "# PRE_FLOORPLAN_TCL: ORFS's floorplan step runs repair_timing before any\n# set_dont_use; without this it may swap trimsizer cells for kit cells.\nif {\[info exists ::env(DONT_USE_CELLS)\] && \$::env(DONT_USE_CELLS) ne \"\"} {\n    set_dont_use \$::env(DONT_USE_CELLS)\n}\n"
}

proc dontuse::readme {version macros libs} {
    set o "# trimsizer $version\n\n"
    append o "SKY130 standard cells: up-converters VDDL 1.26 V -> VDDH 1.8 V, inverters,\n"
    append o "buffers and clock buffers on 3.33 um rows that abut sky130hs.\n"
    append o "[llength $macros] LEF macros; Apache-2.0 (LICENSE).\n\n"
    append o "| folder | what |\n|---|---|\n"
    append o "| gds/trimsizer.gds | every LEF macro under its own name (`_1v26` twins: the same layout) |\n"
    append o "| lef/trimsizer.lef | abstracts |\n"
    append o "| lib/ | Liberty: [join [lmap l $libs {file tail $l}] {, }] |\n"
    append o "| verilog/trimsizer.v | functional models (`USE_POWER_PINS`; yosys: `read_verilog -specify`) |\n"
    append o "| cdl/trimsizer.cdl | schematics with numeric widths, for block LVS (netgen) |\n"
    append o "| spice/ | Magic extraction of each layout with parasitic C (ngspice) |\n"
    append o "| doc/ | one datasheet per cell |\n"
    append o "| orfs/config.mk | ORFS fragment: include it from a design config.mk |\n\n"
    append o "In ORFS: `include <this folder>/orfs/config.mk` in the design's config.mk.\n"
    append o "It adds the LEF, the tt Liberty and the GDS, puts the kit's inverters and\n"
    append o "buffers and our converters and island twins in DONT_USE_CELLS (each with\n"
    append o "its reason), forces MIN_BUF_CELL_AND_PORTS and ABC_DRIVER_CELL to ours\n"
    append o "(the platform sets them with `=` after the design config) and sets\n"
    append o "PRE_FLOORPLAN_TCL so that floorplan's repair_timing honours DONT_USE.\n"
    return $o
}
