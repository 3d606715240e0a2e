# The two-domain block: a multi-voltage example for OpenROAD

A 1.26 V island feeding 1.8 V logic through level shifters, placed and routed
by one plain OpenROAD Tcl script and signed off with Magic, KLayout and netgen.
The snippets below are the lines `block/flow.tcl` and `block/sta.tcl` run
(a test, `block_readme_snippets_are_in_the_flow`, keeps them so); lengths come
from the one table `block/plan.tcl`. The results are in `reports/block.md`.

```
make block                 # or: tclsh block/run.tcl  (build/block/)
```

| file | what |
|---|---|
| `block.v` | the netlist, written in this repository (not synthesised): the island module `trimsizer_island` (instance `u_isl`), nineteen up-converters, the VDDH logic |
| `block.sdc` | constraints |
| `plan.tcl` | floorplan numbers: die, core, island edge, well gap, converter column, taps, power grid pitches |
| `flow.tcl` | OpenROAD: floorplan, domains, taps, power, grids, VDDL straps, placement, routing |
| `sta.tcl` | OpenSTA at tt with the 1.26 V Liberty for the island |
| `gds.tcl`, `magic.tcl`, `lvs.tcl`, `netlist.tcl` | merged GDS (Magic), drc(full) and extraction, netgen LVS, the flat netlist with power pins |

## 1. The island is a module; its cells carry their 1.26 V names

Every row cell has a twin `<cell>_1v26`: the same layout (its own LEF macro,
and in the dist folder's GDS an exact copy under that name) and a Liberty
cell characterised at 1.26 V (`lib/trimsizer__tt_025C_1v26.lib`). The island
instantiates the twins:

```
  trimsizer__inv_1_1v26     c0a (.A(i[0]), .Y(m[0]));
```

OpenSTA binds one Liberty cell per name to every instance (the last library
read wins) and `set_voltage` changes no delay, so a distinct name is the only
way to time the island at 1.26 V. Read both Liberty files:

```
read_liberty [plan::view tt]
read_liberty [plan::view tt_1v26]
```

For LVS the twins are swapped back to the cells they are drawn as
(`plan::base_cell`, `swapMaster` in `flow.tcl`); with the dist folder's GDS
and CDL, which hold the twins under their own names, no swap is needed.

The converters (`trimsizer__lsdcvs_*`) are instantiated in the netlist at the
domain crossing: nothing inserts them (below).

## 2. The UPF subset OpenROAD takes: power domains and a voltage area

```
create_power_domain PD_TOP -elements {.}
create_power_domain PD_ISL -elements [list [plan::get island]]
set_domain_area PD_ISL -area [list $cx0 $cy0 [plan::get isl_x1] $cy1]
initialize_floorplan -die_area [plan::get die] -core_area [plan::get core] \
    -site unit -gap [plan::get gap]
```

These are the UPF commands OpenROAD implements as Tcl. `set_domain_area`
before `initialize_floorplan` gives the island an exclusive region with rows
of its own, and `-gap` cuts the VDDH rows short of it so that the two nwells
(VDDL, VDDH) stay nwell.2a (1.27 um) apart (`plan.tcl` draws the plan).
`read_upf` only sources a file of these commands; `set_level_shifter` is
accepted and inserts nothing (with `-location parent` it crashes).

## 3. Taps in the island

`tapcell` leaves the rows of a voltage area empty. The flow places sky130hs
taps at both ends of every island row (`isl_tap_x` in `plan.tcl`); the taps
then take VDDL from the island's rails like every cell there:

```
tapcell -distance 14 -tapcell_master sky130_fd_sc_hs__tapvpwrvgnd_1
        set i [odb::dbInst_create $block $tapm TAP_ISL_$n]
        $i setLocation [um $x] [[$r getBBox] yMin]
```

Magic `drc(full)` is the check that sees a row without taps.

## 4. Power by domain

```
add_global_connection -net VDDL -inst_pattern "[plan::get island]/.*" -pin_pattern {^VPWR$} -power
add_global_connection -net VDDL -inst_pattern "[plan::get island]/.*" -pin_pattern {^VPB$}
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VDDH -pin_pattern {^VPWR$} -power
add_global_connection -net VDDH -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
```

The first rule that matches a pin wins, so the island's rules come first, by
instance name. `add_global_connection -region` matches only instances
already assigned to the region, which taps and fill never are: `flow.tcl`'s
`island_power` puts VPWR and VPB of anything placed inside the island area on
VDDL, and runs again after placement and after fill.

Two grids, one per voltage domain; the island's grid has its own met4
stripes and no met5:

```
set_voltage_domain -name CORE -power VDDH -ground VGND
set_voltage_domain -name ISL -region PD_ISL -power VDDL -ground VGND
define_pdn_grid -name gridH -voltage_domains CORE -pins {met5}
define_pdn_grid -name gridL -voltage_domains ISL -pins {met4}
```

The island's VGND met4 stripes are joined to the VDDH grid's VGND met5 by
via4s the flow draws.

## 5. VDDL to the converters: the met2 strap

A converter takes VDDL on a met2 strap at x = 0.24 um of the cell, full
height, never on the shared rails. Neither pdngen nor the router connects a
met2 power pin, so the flow:

- fixes the nineteen converters in a column at the first site after the well
  gap, one per row (rows alternate R0/MX; the strap stays at x = 0.24, so the
  straps line up);
- draws for each a met3 bar from the strap (via2) to the island's nearest
  VDDL met4 stripe (three via3):

```
    odb::dbSBox_create $sw $m3 [expr {$sx1 + [um 0.1]}] [expr {$yc - $hw}] [expr {$xs + [um 0.2]}] [expr {$yc + $hw}] STRIPE
    odb::dbSBox_create $sw $v23 $xs $yc STRIPE
```

LVS checks the connection: a copy of the routed DEF without those vias (the
planted fault `block_straps_unjoined`, `tests/faults/`) fails
(`tests/block.test.tcl`).

## 6. What OpenROAD could not do, and what the flow does instead

| wanted | OpenROAD | the flow |
|---|---|---|
| level shifters inserted at the crossing | `set_level_shifter` inserts nothing | converters instantiated in `block.v`, fixed in a column |
| taps in the island rows | `tapcell` skips voltage-area rows | sky130hs taps placed at both ends of each island row |
| island power on taps and fill | `add_global_connection -region` sees only region members | `island_power`: by instance, and by position after placement and fill |
| VDDL on the converters' met2 straps | pdngen and the router ignore met2 power pins | met3 bars with via2/via3 as special wiring |
| island timed at 1.26 V | `set_voltage` changes no delay; one Liberty cell per name | `_1v26` twins with their own Liberty |
| a GDS with the routing | ORFS's sky130hs KLayout map puts DEF layers on 1/0 to 12/0 | Magic writes the merged GDS (`gds.tcl`); a layer census fails the flow if routing is missing |

The block is clean in Magic `drc(full)` and the kit's KLayout deck, and netgen
matches its extraction with the routed netlist: our cells against their CDL,
sky130hs cells against Magic's extraction of their own GDS (the platform
ships no CDL, so their insides are checked for connectivity only).

## In ORFS

ORFS would need nearly every step replaced by a hook: the domains and
`-gap` before its floorplan (`FLOORPLAN_DEF` or a `FOOTPRINT_TCL`), the
island taps after `TAPCELL_TCL`, `island_power` and the two grids in
`PDN_TCL`, the VDDL bars after PDN, and `island_power` again after placement
and fill. A single-voltage design needs none of this: the dist folder's
`orfs/config.mk` (README, "Using the library in ORFS").
