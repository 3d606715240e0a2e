# trimsizer

Standard cells for SKY130 that a shuttle team can tape out: up-level-converters
from 1.26 V islands (VDDL) into 1.8 V logic (VDDH), and the inverters, buffers and
clock buffers around them, on 3.33 um rows that abut the sky130hs platform. Every
cell is painted by Magic Tcl from width parameters (no drawn or stored `.mag`) and
sized by a layout-in-the-loop search. Tcl throughout.

## Two commands

```
make          # build every cell with all its checks and views
make test     # run the tests (CI runs it through .ci/run); last line "N passed, N failed"
```

`make setup` checks that the machine has what the project needs: magic 8.3,
netgen, ngspice 45, klayout 0.30, openroad, sta, yosys, tclsh, `$PDK_ROOT`
(sky130A) and `$FLOW_HOME` (ORFS with the sky130hs platform). The project
is Tcl, Magic Tcl, KLayout decks, SPICE benches, OpenROAD/OpenSTA Tcl and
Makefiles; the packages it installs are Debian's `gnuplot-nox`, for the plot
of `make vddl`, and `patch`, with which `make test` plants the faults of
`tests/faults/` (each installed by its target when missing). `make list-cells`
prints every cell.

How every figure is measured (corners, stimulus, delay, energy, swing, load,
area, peers) is stated in **`docs/conventions.md`**. The goals and the list of
figures not yet met: `reports/goals.tcl`, `SHORTFALLS.md`. Releases:
`VERSION`, `CHANGELOG.md`, `make release` (below). License: Apache-2.0
(`LICENSE`).

`make test` runs the flow's stages (platform, cells, drc, lvs and xor one by
one, then sim, views, block, dist, orfs and reports in one `make -k` run, so
that they overlap on the cores; a failed stage fails its tests, it does not
stop the others),
then every test in `tests/` (as many worker processes as the machine has
cores, `tclsh tests/run.tcl -j N`; `tclsh tests/run.tcl <pattern>` runs some),
prints the time each stage ended and ends with the line CI reads. Every make
target runs `nproc` jobs unless `make -jN` says otherwise. `make signoff`
proves the rest outside CI (below). A clean clone on this machine: see "CI
time" below.

## Cells

| family | cells | topology (generator) |
|---|---|---|
| inverters | `trimsizer__inv_{1,2,4,8,16}` | chain, 1 stage (`gen/chain.tcl`) |
| buffers | `trimsizer__buf_{1,2,4,8,16}` | chain, 2 stages |
| clock buffers | `trimsizer__clkbuf_{2,4,8,16}` | chain, 2 stages, sized for balanced edges |
| clock inverters | `trimsizer__clkinv_{4,8}` | chain, 1 stage, sized for balanced edges |
| DCVS up-converter | `trimsizer__lsdcvs_{1,2,4}` | 8 T: inverter at VDDL, cross-coupled pfet half latch, inverter at VDDH (`gen/lsdcvs.tcl`) |
| pass-gate up-converter | `trimsizer__lspass_{1,2,4}` | 6 T: nfet pass device gated by VDDL, weak feedback pfet, two inverters (`gen/lspass.tcl`) |
| keeper pass-gate up-converter | `trimsizer__lskeep_{1,2,4}` | 7 T: the feedback pfet split into a minimum pfet gated by the restored node and an always-on long pfet (`gen/lskeep.tcl`) |
| current-mirror up-converter | `trimsizer__lsmirror_1` | 9 T: a pfet Wilson current mirror at VDDH fed by an nfet gated by A, its output pulled down through a pass nfet gated by VDDL from A, two inverters at VDDH (`gen/lsmirror.tcl`), made for VDDL down to 0.5 V: checked at every sweep corner there (below, "Low VDDL"); one drive (the header says why) |
| low-VDDL DCVS up-converter | `trimsizer__lsdcvslv_{1,2,4}` | the DCVS topology (`gen/lsdcvs.tcl`) with an lvt input pfet and slower (hvt or long) latch pfets, made for VDDL down to 0.8 V: sized by the loop at 0.8 V and checked at every sweep corner there (below, "Low VDDL") |
| diode-limited DCVS up-converter | `trimsizer__lsdiode_{1,2,4}` | 10 T: the DCVS with a diode-connected pfet between VPWR and each latch pfet's source, which limits the pull-up the input nfet must overcome (`gen/lsdiode.tcl`, whose header gives the reading of the seed paper and why); lvt diodes and latch pfets; made for VDDL down to 0.8 V like `lsdcvslv` |
| nfet-resistor DCVS up-converter | `trimsizer__lsnres_{1,2,4}` | 12 T: the DCVS with a resistor between each latch pfet and its nfet (an nfet gated by VDDH, a weak always-on pfet in parallel), the latch pfet gates taken from the nfet side (`gen/lsnres.tcl`, whose header gives the reading of the seed paper and why); made for VDDL down to 0.8 V like `lsdcvslv` |

Pins: row cells `A`, `Y` (inverting) or `X`, `VPWR VGND VPB VNB`; converters
`A X VDDL VPWR VGND VPB VNB`, with VDDL on its own met2 strap at x = 0.24 um of the
cell, full height (never on the shared rails), so converters stacked in a column
line their straps up. Every row cell also has a 1.26 V twin, `<cell>_1v26`
(same layout, its own LEF macro and Liberty cell) for timing a VDDL island.

Views (committed): `lib/trimsizer.lef`, `lib/trimsizer.v` (functional models with
`specify` paths, `USE_POWER_PINS`), a Liberty file per corner
`lib/trimsizer__<corner>.lib` (below), the DONT_USE list `lib/trimsizer.dont_use`,
and a one-page datasheet per cell in `docs/cells/`.

**Not released:** the pass-gate converters `lspass_*` and `lskeep_*` do not
switch at ss -40 C (at any VDDH), at fs -40 C, nor at ss 100 C with VDDL at its
-10 % (1.13 V): the pass device brings its node to about 0.5 V only, and the
restoring inverter at VDDH cannot flip on that (a schematic bound: at
ss -40 C, VDDH 1.60 V, its nfet would need 12 to 40 um against a 0.42/1.0 um
pfet, several times what the cell holds, and at VDDH 1.98 V not even 40 um
switch; so no re-sizing in the loop was attempted). They stay built, checked
and simulated at every corner, are marked `release 0` in `gen/cells.tcl`, are
listed in `lib/trimsizer.dont_use` (for ORFS `DONT_USE_CELLS`), carry
`dont_use : true` in the Liberty, and are kept only in the Liberty files of the
corners where they work (tt and ff: the block times them at tt). Every
(cell, corner) they fail is a row of the goal `corner_function` in
`SHORTFALLS.md`. The diode-limited `lsdiode_*` and the current-mirror
`lsmirror_1` are out of the release too, though they switch at every corner:
an internal node of each settles for nanoseconds to tens of nanoseconds
after an edge (`q` through the diode; the mirror's diode node), so a delay
depends on how long ago the last edge was, and their Liberty is 11 to 17 %
(`lsdiode`, VDDL 0.8 V) and 12 to 26 % (`lsmirror_1`, ss -40 C) off the
Liberty check's re-simulation, over its 10 % (below, "Low VDDL"); they are
held, `dont_use`, at the corners that hold the cells out of the release.
The DCVS converters `lsdcvs`, `lsdcvslv` and `lsnres` are the library's
level shifters.

### Corners

One table, `char/corners.tcl`, holds every corner the project simulates or
characterises (models, temperature, VDDH, VDDL); the bench (`sim/bench.tcl`)
reads its corners from it. Liberty corners, named as the kit names them:

| corner | cells | VPWR | VDDL (converters) | built by |
|---|---|---|---|---|
| tt_025C_1v80 | all (pass-gate converters dont_use) | 1.80 | 1.26 | `make` |
| ss_100C_1v60 | released | 1.60 | 1.13 | `make signoff` |
| tt_025C_1v26 | row cells as `<cell>_1v26` | 1.26 | - | `make signoff` |
| tt_100C_1v80 | all (pass-gate converters dont_use) | 1.80 | 1.26 | `make signoff` |
| ss_n40C_1v60 | released | 1.60 | 1.13 | `make signoff` |
| ff_n40C_1v95, ff_100C_1v95 | all (pass-gate converters dont_use) | 1.95 | 1.39 | `make signoff` |
| ss_100C_1v13, ss_n40C_1v13 | row cells as `<cell>_1v26` | 1.13 | - | `make signoff` |
| ff_n40C_1v39 | row cells as `<cell>_1v26` | 1.39 | - | `make signoff` |
| tt_025C_1v80_lv1v00, ss_n40C_1v80_lv1v00 | released converters made for VDDL 1.0 V or lower (`lsdcvslv`, `lsnres`) | 1.80 | 1.00 | `make signoff` |
| tt_025C_1v80_lv0v80, ss_n40C_1v80_lv0v80 | released converters made for VDDL 0.8 V or lower (the same) | 1.80 | 0.80 | `make signoff` |

`make` builds (and `make test` compares byte for byte with the committed file)
the corner CI checks, tt_025C_1v80, the one the sky130hs platform reads. The
thirteen others are characterised by `make signoff` (below), which writes them
to `lib/`; CI does not regenerate them: `tests/corners.test.tcl` checks that
each committed file states the corner, VPWR and VDDL of the table and holds the
cells the table says, and the sign-off record (`reports/signoff.md`) holds
their re-simulation, with a digest of every input it depends on that CI
recomputes. The
former ss_100C_1v80 Liberty is replaced by the kit's ss_100C_1v60 (the
sky130_fd_sc_hd sign-off corner); ss 100 C at 1.80 V stays a function check
(the conventions' `ss`). A converter's Liberty states the VDDL it was made at
(its header and `voltage_map VDDL`). The function checks at the corners the
reports read (tt, ss and ss -40 C at 1.80 V) run on the extraction with R and
C; those at every other corner on the C-only extraction, five times faster
(they check settled levels and swing, which the resistance does not move;
`corners::pex_view`).

Function after extraction (one ngspice session per cell and corner, each a
job of its own under `make -j`): `make sim`, on every landing, runs tt and ss
at 1.80 V (the request's typical and slow corners), ss at -40 C for the
converters (the conventions) and tt at each converter's own minimum VDDL
(the `ci` kinds of `char/corners.tcl`); `make signoff` the rest of the table:
every Liberty corner above, plus
ss at 100 C and -40 C at 1.80 V (the conventions' `ss`, `ss_m40`), sf and fs at
-40 C and 100 C at 1.80 V (VDDL 1.26 V), and for the converters the cross cases
VDDL -10 % with VDDH +10 % (1.13 V into 1.98 V) at ss and fs -40 C; a converter
made for a lower VDDL (`vddl_min` in `gen/cells.tcl`: `lsdcvslv_*`, `lsdiode_*`, `lsnres_*`, 0.8 V) also
at that VDDL at the five sweep corners (tt 25 C, ss -40 C, ss 100 C, fs -40 C,
sf -40 C; the `*_vmin` rows of the table), and its Liberty's
`input_voltage_range` starts there. A released
cell that fails stops `make sim` (or `make signoff`); a cell out of the
release that fails is a goal row. `reports/corners.md` gives each cell's worst delay and energy at every
Liberty corner beside the kit's sky130_fd_sc_hd cell of the same function and
drive (and the sky130hs cell at the tt corners). Reports (regenerated by `make`):
`reports/rowcells.md` (every row cell beside its sky130hs peer),
`reports/levelshifters.md` (the twelve converters beside the kit's
`lpflow_lsbuf_lh_hl_isowell_tap`, the goals, the well plan, the seed paper's
figures), `reports/sizing.md` (the loop: seed against result),
`reports/characterisation.md`, `reports/block.md`.

What the views give a tool: the LEF carries ANTENNAGATEAREA on every signal
pin that reaches a gate and ANTENNADIFFAREA on every one that reaches
diffusion (the outputs, and the pass-gate converters' input `A`, which is a
pass device's source), summed from the gate and diffusion areas the generator
records per net (`gen/stage.tcl`), never typed; they equal Magic's extraction
on every pin and OpenROAD's `check_antennas` computes ratios on our pins.
Footprints are one per family (`inv`, `buf`, `clkbuf`, `clkinv`, `lsdcvs`,
`lsdcvslv`, `lspass`, `lskeep`, `lsdiode`, `lsnres`, `lsmirror`; the 1.26 V twins `inv_1v26` etc.), so
`report_equiv_cells -match_cell_footprint` swaps only a cell's own drives
(or the hs cell of the same footprint). The converters' Liberty has
`is_level_shifter`, `level_shifter_type`, `input_voltage_range`,
`output_voltage_range` (the VDDL and VDDH of the corners), `std_cell_main_rail`
on VPWR, `power_down_function`, and well pins of type `nwell`/`pwell` that
every `related_bias_pin` names (not the kit's skywater-pdk #183). Tables are
10 x 9: slews 0.01 to 1.5 ns, loads 0 to 250 fF per unit drive (steps under
2, where the larger inverters' delay and energy bend: steps of 2 left the
interpolation up to 5 % off the re-simulation);
`max_capacitance` is the load where the output transition at 1.5 ns input
slew reaches 1.5 ns, interpolated in the characterisation. Input pins carry
no `internal_power` (section Power). A pass-gate converter's input (`lspass`, `lskeep`)
is no capacitor: on its falling edge the driver must sink the keeper's
current through the pass device, so its `fall_capacitance` (the charge over
that edge, 4 times the rising one for `lspass_1` at tt) stands for a fight
that a weak driver loses, and no Liberty attribute says so. Measured
(`sim/lsdrive.tcl`, `make signoff`, 10 fF, tt and ss 100 C): driven through a
series resistance from an ideal 1.26 V source, `lspass_*` stop switching at
5 kOhm (they switch at 2 kOhm), `lskeep_*` at 10 kOhm (switch at 5 kOhm);
driven by our own inverters at 1.26 V, `lspass_2` does not switch from
`inv_1` at tt, no `lspass` from `inv_1` at ss, all from `inv_2`; `lskeep`
and `lsdcvs` switch from `inv_1` (the DCVS input is gates only, it switches
at every resistance tried). So drive a pass-gate converter from
`trimsizer__inv_2_1v26` or stronger, or use the DCVS converters; the goal
`ls_drive` lists the failures.

## The flow (Makefile targets, in order)

| target | what | where it lands |
|---|---|---|
| `platform` | read the sky130hs tech LEF, LEF, tracks and GDS back into the template's `platform` section; a mismatch stops the build | `build/tech/` |
| `cells` | paint, save, GDS and extract (parasitic R and C; C only beside it) every cell in one Magic session | `build/{mag,gds,geom,lvs,pex,pexc,pexrc}/` |
| `drc` | Magic `drc(full)` on flattened copies and the kit's KLayout deck (`feol beol offgrid floating_met` on; a run that checked fewer than 50 rules fails) on every cell between two hs `tapvpwrvgnd_1` and on a two-row abutment array (second row flipped, hs peer cells in the row); the Vt implant over every gate of the GDS against its device's flavour in the extraction (`checks/vt.tcl`, `checks/vt.drc`) | `build/drc/` |
| `lvs` | netgen against `cdl/` (schematics written in this repository, not derived from the layout), then `checks/lvsjudge.tcl`: each report read whole (unique match, no property errors) and each `.subckt` line held to the library's port order (section LVS) | `build/lvs_out/` |
| `sim` | ngspice on the Magic extraction with parasitic R and C, against the Verilog model: every cell at the CI corners of `char/corners.tcl` (above), one session and job per cell and corner; row cells also at tt with input slews of 70 and 300 ps into 10 fF, FO4 and FO16, beside their sky130hs peers extracted the same way; the C-only view at tt (for `reports/extraction.md`); the kit level shifter from its netlist and from an extraction of its GDS; the well-plan measurement | `build/sim/`, `build/kitls/` |
| `xor` | KLayout XOR of diff, poly, li1, met1 against every same-function kit cell (sky130hs; the kit's level shifters for the converters) | `build/xor/` |
| `views` | LEF (with antenna areas), the tt Liberty (three ngspice sessions per cell, each cell a job of its own under `make -j`), Verilog; LEF pins checked against the layout; `make libcheck` (part of `views`) re-simulates the committed tt Liberty at three points off the index per cell, the tests compare | `build/views/`; `make update-views datasheets` copies them to `lib/`, `docs/cells/` |
| `block` | the routed two-domain block (below) | `build/block/`, `reports/block.md` |
| `dist` | the library folder a user copies, and its check (below) | `build/dist/trimsizer-<VERSION>/` |
| `orfs` | ORFS's gcd with our cells, its checks (below) | `build/orfs/ours/`, `reports/orfs.md` |
| `reports` | the tables | `reports/` |
| `shortfalls` | the list of figures not yet met, from the goals of `reports/goals.tcl` on this build's measurements | `SHORTFALLS.md` |
| `release` | tag `v<VERSION>` when the list is empty and `make test` passed on the commit; else refuse | a git tag |
| `signoff` | not part of `make`: everything proven outside CI, so that CI's time does not grow with the corners: the function check at every other corner of `char/corners.tcl`, the thirteen other Liberty corners and their re-simulation, the converters' input drive (`sim/lsdrive.tcl`, tt and ss), the VDDL sweep (`make vddl`); then `reports/signoff.md`: each cell's verdict per corner and a digest of what its figures depend on (its extractions, the bench and characterisation scripts, the corner table, the function models, the kit's model files read). `tclsh checks/signoff.tcl check` recomputes the digests; a test runs it on every landing and fails, naming each cell and what changed, where one differs | `lib/trimsizer__<corner>.lib`, `lib/trimsizer.v`, `reports/signoff.md`, `reports/vddl.md` |
| `vddl` | the VDDL sweep of every converter and the kit level shifter (part of `make signoff`) | `reports/vddl.md`, `reports/vddl.png` |
| `size CELL=<cell>`, `size-all` | the sizing loop (not part of `make`: its results are committed in `sizing/`) | `sizing/`, `reports/sizing.md` |

After a sizing change, a layout, bench or corner change: `make && make
update-views datasheets reports && make signoff`, then commit `sizing/`,
`lib/`, `docs/cells/` and `reports/` (the tests compare the committed LEF and
the CI corner's Liberty with the regenerated ones byte for byte, and the
sign-off record's digests with this build's: a change that moves any input of
a cell's sign-off fails CI until `make signoff` ran and its record is
committed).

Every target runs the machine's core count of parallel jobs (`nproc`, printed
first) unless `make -jN` names them; every ngspice session runs one thread
(a `.spiceinit` in its own run folder), and each holds one cell at one corner,
so the results do not depend on the job count.

## LVS

`make lvs` runs netgen (`checks/lvs.tcl`) on every cell: its extraction
(`build/lvs/<cell>.spice`) against its schematic (`cdl/<cell>.cdl`, widths
filled from `sizing/`, never from the layout), with the kit's netgen setup
(`$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`). Then
`checks/lvsjudge.tcl` gives each cell its verdict (`build/lvs_out/summary.txt`);
one cell that fails fails the stage, and the stage names it.

- **Tolerance.** The kit's setup lets W and L of every MOS device (nfet and
  pfet, every flavour we use) differ by 1 % between layout and schematic
  (`property ... tolerance {w 0.01} {l 0.01}`; netgen measures the
  difference over the mean of the two values). We use it as set, loosened
  nowhere. The tests plant one device just past it in each direction (W of
  `trimsizer__inv_2`'s nfet +1.2 % and -1.2 %, L of `trimsizer__lsdcvs_1`'s
  input nfet +1.3 % and -1.3 %): LVS fails each with a property error on that
  device; the same device changed by 0.8 % passes (`tests/lvs.test.tcl`).
- **Port order.** netgen pairs the pins of two subcircuits by name, so a
  schematic whose `.subckt` line lists the ports in another order still
  "matches". A netlist that instantiates the cell by position (a block's
  netlist, the dist folder's CDL, a SPICE testbench) would then join the
  wrong nets. So every `.subckt` line of a cell must list its ports in the
  one order the library states: the cell list's (`gen/cells.tcl`, `roles`),
  input, output, then `VDDL` (converters), `VPWR VGND VPB VNB`. That is the
  port order of its Verilog module; its LEF macro and Liberty cell hold the
  same pins (in the kit's own arrangement, which carries no position). The
  judge compares the schematic's and the extraction's lines with it and
  fails a cell whose lines differ, naming the cell and both orders. The
  block's LVS (`block/lvs.tcl`, also ORFS's gcd) does the same for each of
  our cells it holds, and `dist/check.tcl` for every macro of the dist
  folder's CDL and SPICE.
- **A report it cannot read is no pass.** A report that is missing, empty,
  cut short (no final result, or not its closing line) or garbled (a line
  of a form netgen does not write for a match) fails the cell; so does a
  top-cell summary or pin table that is missing or unequal.

## Power

What the Liberty's power tables hold, and how a flow adds them up
(`char/liberty.tcl`; `docs/conventions.md`, row "Liberty power"):

- **Output pins.** One `internal_power` group per supply of the cell, each
  naming it in `related_pg_pin`: `VPWR`, and a converter's second group
  `VDDL`. Each holds the energy that supply gives over an output edge, by
  input slew and load, with the leakage over the edge taken off and, on the
  rising edge, the load's C V^2 (what the flow books as switching energy).
- **Input pins.** No `internal_power`. Every cell here has one input and
  switches its output on every input edge, so the energy its own supplies
  give over an input edge is in the output arcs already; the energy a
  driver delivers into the pin comes from the driver's supply, and the flow
  books it as the net's switching energy, C V^2 / 2 per toggle from the pin
  capacitance (which the characterisation measures from the same charge).
  Until this change the input pins carried "the energy the input source
  gives over an edge beyond C V^2 / 2"; OpenSTA adds an input pin's
  `internal_power` to every toggle, so that energy was counted twice (the
  planted fault `lib_input_power` puts those values back for
  `trimsizer__inv_16`, and the chain test fails its chain). The kit's
  sky130hs Liberty has no input-pin `internal_power` on its inverters and
  buffers either.
- **Leakage.** `leakage_power` per input state and `cell_leakage_power`,
  every supply together; OpenSTA books it to no supply.
- **How a flow adds them.** Per toggle of an output: the output pin's table
  at the input slew and the load, for each supply; plus the net's
  C V^2 / 2 at its driver's supply (OpenSTA: pin capacitances and wire);
  plus the leakage over time.
- **The driven edge.** The tables are characterised (and re-simulated by
  `char/libcheck.tcl`) with every input edge shaped as a gate's output
  (`sim::edge`, measured by `sim/edgeshape.tcl`: `trimsizer__inv_2` at tt
  into 40 fF from a 10 ps ramp), stretched to each slew of the index, not
  a linear ramp: a real edge's last fifth creeps to the rail, and a DCVS
  converter fights its cross-coupled pull-ups until its input is well up.
  Measured for this change (2026-12-18, at commit fba851f, the tt Liberty
  characterised with linear ramps, with decks written for the study and
  not kept): with the input pins' groups taken out of a copy of that
  Liberty, OpenSTA read `trimsizer__lsdcvs_1` in the chain at 89.3 fJ
  against 92.6 fJ simulated (-3.6 %); the converter alone, behind an ideal
  source that replays the input waveform recorded in the chain, drew
  87.0 fJ from VPWR, as in the chain; behind linear ramps of the same
  20-80 % times, 83.5 fJ, what the ramp-characterised table held.
  What the driven edge moved in the tt Liberty against commit fba851f's
  (over each table; the same study): internal energy (rise_power +
  fall_power) of the inverters -6.6 % to +3.9 %, of the buffers -4.3 % to
  +2.1 %, of `lsdcvs` up to +15.3 %, of the other converters -1.2 % to
  +6.3 %; the worse of cell_rise and cell_fall of the inverters -2.2 % to
  +10.6 % and the buffers -1.7 % to +8.2 % (the larger changes at the slow
  slews), of `lsdcvs` up to +15.0 %, of the other converters -0.6 % to
  +5.4 %. Behind a real driver the new tables are the closer: four
  two-cell chains with a weak driver on a loaded net (`inv_1` or `inv_2`
  with 40 to 150 fF more on its output, into `inv_4`, `inv_8` or
  `clkinv_4`; input slews 0.19 to 0.92 ns at the cell), the cell's delay in
  OpenSTA against ngspice: -11.5 % to -1.3 % with the old tables, -4.7 % to
  +0.4 % with the new.
- **Inputs that are no capacitor.** The pass-gate converters (`lspass`,
  `lskeep`, out of the release) and `lsmirror_1` (out of the release) draw
  current through their input (a pass-gate converter's driver sinks the
  keeper's current on the falling edge, section Cells). Their pins hold
  the charge of each edge (`fall_capacitance` 1.7 to 4 times
  `rise_capacitance` at tt), what a driver's delay calculation reads; but
  OpenSTA books the net's switching energy from the larger of the two, so
  it puts the driver's energy far over the simulation. And the converter's own energy follows its input's whole
  waveform, which the fight with the driver shapes and no input slew
  tells: `lspass_1` alone, behind an ideal source replaying the input
  waveform recorded in the chain, drew the chain's VPWR energy to 0.01 %
  (measured as above). Those chains are rows of `SHORTFALLS.md` (goals
  `chain_instance`, `chain_total`, `chain_supply`).

**The chain test** (`sim/chain.tcl`, part of `make sim`, every landing;
`reports/power.md`, `make reports`). One chain per cell family: an ideal
input (0.07 ns, 20-80 %) into a driver, the driver into the cell, the cell
into 7 fF, one cycle every 10 ns; a converter driven by
`trimsizer__inv_2_1v26` at its VDDL. ngspice runs the chain on the Magic
extraction with parasitic R and C and integrates each instance's supplies
over the third cycle; OpenSTA runs `report_power -instances` on the same
netlist with the committed Liberty (at the corner, and the twin corner for
the driver at VDDL), and its trace of each `internal_power` group gives a
converter's VDDL and VPWR apart. Limits: each instance within 3 %, the
chain's total within 2 %, a converter's VPWR and VDDL each within 3 % of its
energy; a figure outside is a row of `SHORTFALLS.md`, a chain that cannot be
measured (a failed measure, an output that did not settle, an OpenSTA line
not understood) stops `make sim`. It runs at tt (`tt_025C_1v80`, driver
twins `tt_025C_1v26`) and at the slow corner (`ss_100C_1v60`, twins
`ss_100C_1v13`, the released cells only: the others are not in that
Liberty) on every landing; `make signoff` includes it. The planted faults
`lib_input_power`, `lib_rise_power_halved` and `lib_vddl_to_vpwr` are each
caught for their own reason (`tests/power.test.tcl`). Worst figures (`make
sim reports`, 2026-12-18, on the Liberty files of this commit;
`reports/power.md` has every chain):

- tt_025C_1v80: every chain: instance +203.07 % (lspass driver); total +16.69 % (lskeep total); VPWR -7.94 % (lspass VPWR); VDDL -0.03 % (lsdcvs VDDL).
- tt_025C_1v80: the released cells' chains (inv, buf, clkbuf, clkinv, lsdcvs, lsdcvslv, lsnres): instance +0.98 % (clkbuf cell); total +0.94 % (clkbuf total); VPWR +0.89 % (lsdcvs VPWR); VDDL -0.03 % (lsdcvs VDDL).
- ss_100C_1v60: every chain: instance +0.98 % (buf driver); total +0.40 % (clkbuf total); VPWR -0.07 % (lsnres VPWR); VDDL -0.04 % (lsdcvs VDDL).
- ss_100C_1v60: the released cells' chains (inv, buf, clkbuf, clkinv, lsdcvs, lsdcvslv, lsnres): instance +0.98 % (buf driver); total +0.40 % (clkbuf total); VPWR -0.07 % (lsnres VPWR); VDDL -0.04 % (lsdcvs VDDL).

## Repository

- `tech/template.tcl`: the one template table: platform facts (checked against
  sky130hs by `tech/platform.tcl` + `tech/platform_gds.drc`), the devices and their
  true minimum widths with the reason, the device flavours (below), the design
  rules we place by, the row plan.
- `gen/`: `paint.tcl` (primitives: contacts, devices, met1/met2 routing, mask
  hints, the geometry record the LEF writer reads), `stage.tcl` (a stage of
  fingers, shared or split gates, with or without its met1 straps, the
  building block of every topology; and the parameter table every topology
  declares), one generator per topology (`chain.tcl`, `lsdcvs.tcl`,
  `lsdiode.tcl`, `lsnres.tcl`, `lspass.tcl`, `lskeep.tcl`, `lsmirror.tcl`,
  each with `_params`, `_defaults`, `_check`, `_draw`, after Magic's
  `toolkit.tcl`), `lsframe.tcl` (what the converters share: the frame, the
  VDDL strap and ports, the pass-gate family's tail, and the DCVS family's
  input inverter, latch halves and output inverter, rows and stages),
  `cells.tcl` (the cell list), `build.tcl` (batch builder),
  `magicrun.tcl` (runs Magic so that its extraction is the same on every
  machine, below). Each topology's `_params` is its ONE parameter table: name,
  kind (width, finger count, gate length, switch, device flavour), device, finger count of a
  width, the row it sits in (hence its widest finger), its stage's other
  width, default. The generator's checks, the sizing loop's moves and the
  CDL filler read it; nothing guesses a parameter's meaning from its name.
  Bad input (width below the device minimum, off the 0.005 um grid, fingers
  that do not fit the row, a missing or undeclared parameter, a switch other
  than 0 or 1, a flavour the template lacks or at a gate length or size its
  model cannot take) stops the build before anything is written, naming
  file, cell, parameter and limit.
- Device flavours (`tech/template.tcl`, section `flavour`): `nfet_01v8_lvt`
  (each nfet's default, the request's choice), `nfet_01v8`, `pfet_01v8` (each
  pfet's default), `pfet_01v8_hvt`, `pfet_01v8_lvt`, each with its Magic
  device type, the implant that makes it and its model's limits
  (`pfet_01v8_lvt` from L = 0.35 um; `pfet_01v8_hvt` never at W 0.42 / L 0.5,
  where its ss model leaks about 1000 times its neighbours). A topology gives
  a device a flavour parameter (`lsdcvs`: `fpi`, `fp3`, `fp4`, `fn3`, `fn4`);
  the loop moves it through the other flavours. Magic writes the lvtn and
  hvtp of the lvt and hvt devices, the row's lvtn band (as the hs cells have
  it) steps around a standard-Vt nfet, Magic's DRC checks the spacings between
  flavours and the KLayout deck the implants' widths and spacings;
  `checks/vt.tcl` then compares, cell by cell, the channel area under each
  implant in the GDS with the devices of the extraction (the must-fail copy:
  the lvtn band left whole over a standard-Vt nfet).
- `sizing/`: one file per cell: the parameters the generator paints from, the
  seed, and the loop's record.
- `cdl/`: schematics written in this repository (not derived from the layout); their widths, lengths and flavours are the
  sizing parameters in braces, filled in by `checks/lvslib.tcl` (never from
  the layout; a brace that names no width, length or flavour of the
  topology's table is refused). Each `.subckt` line lists the ports in the
  library's one order (section LVS).
- `sim/`: the bench (`bench.tcl`: one ngspice session, every vector and measure,
  5 and 10 fF, only the FET model files of a corner loaded in place, the
  matrix solver by kind of cell), the post-layout checks, the converters'
  input drive, the VDDL sweep, the kit level shifter, the well plan.
- `loop/`: the sizing loop (`weights.tcl` is its one table). `char/`: view
  writers and the characterisation. `checks/`: DRC, LVS (`lvs.tcl` runs
  netgen, `lvsjudge.tcl` judges, `lvslib.tcl` their shared reading), XOR and the
  sign-off gate (`signoff.tcl`: each cell's digest of its inputs
  against `reports/signoff.md`, which `reports/signoff.tcl` writes).
  `block/`: the routed block. `tests/`: the tests; `tests/cases/` inputs the
  project wrote; `tests/faults/` every planted fault (see Planted faults).

## Where the request could not be met literally

- **nfet minimum width.** The request asks for 0.36 um nfets under
  areaid.standardc. That exception (difftap.2b) belongs to `nfet_01v8`; our nfets
  are `nfet_01v8_lvt`, whose model bins all start at `wmin = 4.2e-07`
  (`models_fet.spice`) and which Magic's sky130A rules refuse below 0.42 um. Both
  devices therefore stop at 0.42 um: `tech/template.tcl` records why, the
  generators refuse anything narrower (test `refuse_width_below_device_minimum`).
- **Poly contact to pfet diffusion.** licon.14 gives 0.19 um from a poly contact
  to diffusion, but for pdiff licon.9 + psdm.5a make it 0.235 um: the row plan uses
  0.235, and every generator is built at its widest and narrowest devices and
  checked clean (`tests/extremes.test.tcl`).
- **Clock cells and the row plan.** A balanced clock inverter needs a pfet about
  2.6 times its nfet; with the nfet at its 0.42 um minimum per finger that only
  fits when the nfets take fewer fingers than the pfets, so chain stages accept
  `nfn<i>` (nfets in fewer fingers). `clkinv_4` is 43/43 ps and `clkinv_8` 36/35 ps
  at tt, 10 fF (`reports/extraction.md`, R and C).

## Results, and where they fall short

Every figure is in a report that a script writes (`reports/*.md`), and every
goal the project has set itself, met or not, is a row of one table,
`reports/goals.tcl`. The goals not met are listed, with the figure, the goal,
the measurement and the command that measures it, in **`SHORTFALLS.md`** (written
by `make shortfalls`, printed by every `make test` and CI run; `make release`
refuses while it holds a row). This README does not repeat the numbers; what
follows says why the main ones stand where they do.

- Row cells against sky130hs (`reports/rowcells.md`, goal `row_vs_hs`): with
  the resistance extracted, a wide stage whose fingers were joined by a
  0.15 um poly strap and an li1 bar lost a third of its speed to their RC
  (`inv_16` was 1.71 times its peer's delay at 10 fF). Stages now may be
  strapped on met1 as the hs cells are (`st<i>`, `gen/stage.tcl`), and the
  loop keeps the strap where it pays: `inv_16` is 1.10 times its peer,
  `buf_16` 0.97, `clkinv_8` 1.07 at 0.85 of the area. On the peers' own GDS
  extracted the same way (`sim/hspeers.tcl`) our cells are level with theirs
  (0.96 to 1.03 of their delay at 10 fF) but for `buf_2` and `clkbuf_2`
  (0.88, 0.93) and `buf_4`, `buf_8` (1.16, 1.12). No
  row cell reaches the goal of 0.90 at every point; what binds is the
  input-capacitance guard (the peer's pin capacitance) and the drive guard,
  then the area for the buffers (`SHORTFALLS.md` names it per cell): one site
  wider changes only `buf_8` (below).
- Up-converters against the kit's `lpflow_lsbuf_lh_hl_isowell_tap`
  (`reports/levelshifters.md`, goals `ls_*`): the DCVS converters are the
  library's level shifters. The rising edge goes through two stages, the
  falling edge through four (the VDDL inverter, the half latch's nfet against
  its pfet, the other pfet charging `q`, the output inverter); the input
  inverter's pfet is at the most one finger holds in the row (1.105 um).
- The pass-gate converters (`lspass`, `lskeep`): the lvt pass device gated by
  VDDL brings its node only to about VDDL - Vth, and the restoring inverter and
  keeper must finish the edge: they rise in over a nanosecond, fail at the cold
  and low-VDDL corners (goal `corner_function`) and need a strong driver (goal
  `ls_drive`). The seed paper's ranking (keeper pass-gate best) does not carry
  over to SKY130: its 0.18 um figures are printed beside ours in
  `reports/levelshifters.md` for comparison only.
- Low VDDL (`make vddl`, `reports/vddl.md` and its plot, goals `vddl_*`):
  every converter, and the kit's level shifter, is swept from 1.26 V down to
  0.4 V at five corners (tt 25 C, ss -40 C, ss 100 C, fs -40 C, sf -40 C) on
  its extraction. `lsdcvs_*`, like the kit's cell, convert at every corner
  down to 1.1 V. Which fight they lose below it, from the sweep's function
  check: at 1.0 V, ss and fs -40 C, the output never rises (the latch nfet
  MN4, its gate at VDDL, loses to MP4, which sees the full VDDH); at sf -40 C
  it never falls (MN3, driven from the VDDL inverter, loses to MP3). The
  input inverter's pfet has its source at VDDL and its body in the VDDH well,
  reverse-biased by VDDH - VDDL: in a schematic survey at 0.8 V it was the
  first device to fail on the falling edge at ss -40 C, and an lvt pfet
  (L >= 0.35 um) restored it. `lsdcvslv_{1,2,4}` take both remedies, an lvt
  input pfet and latch pfets the loop made slow (hvt MP3 and a standard MP4,
  both L = 1.0 um, against four 0.65 um lvt nfet fingers), and are sized at
  0.8 V: they convert at every corner down to 0.8 V (0.7 V at tt, ss 100 C
  and sf -40 C), where the kit's cell stops at 1.1 V, in 19 to 22 sites (the
  kit's double-height cell is 35 um2, 22 of our sites). At 0.8 V and tt their
  worst edge is 1.34, 1.44 and 1.65 ns at 10 fF (the kit's cell does not
  convert there; at 0.9 V it takes 8.2 ns, `lsdcvslv_1` 1.12): the falling
  edge waits for `q` to charge through the weak MP4, which the rising edge's
  fight at ss and fs -40 C keeps weak, so the goal of 1 ns (`vddl_dcvs_0v8`)
  is not met. At 0.7 V, ss and fs -40 C, MN4 loses to MP4 again. They are
  for VDDL below 1.1 V: at 1.26 V they take 0.96 to 1.27 ns against 0.23 ns
  for `lsdcvs_1`. Their margin at fs -40 C and 0.8 V is thin: they convert on
  the R and C extraction the loop sized them on, but not on the C-only one
  (the output reaches 1.39 V), which is why their function checks at 0.8 V
  (the `*_vmin` corners: tt in `make sim`, the others in `make signoff`) run on R and C.
  Three more converters are made for low VDDL (measured by `make sim` and `make signoff` on
  the R and C extraction, 10 fF, worst edge; the `*_vmin` checks at the
  cell's own minimum, the low-VDDL Liberty corners at 1.0 and 0.8 V;
  leakage from the Liberty, the mean of both input states):
  - `lsdiode_{1,2,4}` (`gen/lsdiode.tcl`): a diode-connected pfet between
    VPWR and each latch pfet's source limits the pull-up the input nfet
    must overcome; lvt diodes and latch pfets (L 0.35), since with
    standard-Vt ones the output did not fall at ss and sf -40 C (the latch
    pfet's source sits a diode drop below its body). They convert at every
    sweep corner at 0.8 V: worst edge 0.83 to 0.94 ns at tt (`lsdiode_2`
    0.83), 2.6 to 3.6 ns at ss and sf -40 C; 0.52 to 0.61 ns at 1.26 V.
    The price is static current: `q` rises only to a diode drop below
    VDDH, so the output inverter's pfet is never quite off: 68 nW at tt,
    1.26 V (`lsdcvs_1`: 0.34 nW); and `q`'s slow creep to VDDH makes the
    rise delay depend on the time since the last edge (out of the release,
    above).
  - `lsnres_{1,2,4}` (`gen/lsnres.tcl`): an nfet resistor, gated by VDDH,
    between each latch pfet and its nfet, the pfet gates taken from the
    nfet side, so a pull-down turns the other pfet on without first
    winning its fight; a weak always-on pfet beside each resistor nfet
    lets the latch gates reach VDDH. They convert at every sweep corner at
    0.8 V: 0.65 to 0.70 ns at tt (`lsnres_2` 0.65), 2.8 to 4.3 ns at ss and
    fs -40 C; 0.26 to 0.31 ns at 1.26 V; 0.51 nW static at tt, 1.26 V.
  - `lsmirror_1` (`gen/lsmirror.tcl`, family `mirror`): a pfet Wilson
    current mirror at VDDH fed by a long (L 0.5) nfet gated by A, its
    output pulled down through a pass nfet gated by VDDL from A (no VDDL
    inverter: its pfet would sit in the VDDH well, reverse-biased by 1.3 V
    at 0.5 V; the generator's header gives the measurements). It converts
    at every sweep corner at 0.5 V: 5.7/10.5 ns at tt, 43/61 ns at ss
    -40 C, 92/78 ns at fs -40 C (rise/fall; the sweep's limit is 500 ns);
    0.62/0.36 ns at tt and 0.8 V, 0.36/0.18 ns at 1.26 V. Static: 143 nW
    at tt, 1.26 V (74 nW at 0.8 V): the mirror quenches after an edge, but
    its diode's tail has not died out within the characterisation's
    window, and at ss -40 C that tail moves the next rise by up to 26 %
    (out of the release, above). One drive (the header says why). Its checks at 0.5 V run the
    sweep's 1 us period (`period_vmin`, `gen/cells.tcl`).

  The sizing loop of these seven stopped at an evaluation budget (goal
  `loop_converged`): each searched for an hour to an hour and a half
  beside six other loops, and its record was written by the same search
  replayed from its cache with that budget (`loop/size.tcl -budget N`),
  which a rerun reproduces. `make vddl` has not been run with them:
  `reports/vddl.md` predates them, and the goals `vddl_dcvs_0v8` and
  `vddl_any_0v5` say so ("not measured") until it is. Still missing from
  the next release: the two-stage and hybrid converters, the DCVS with an
  enable, and a Liberty at VDDL 0.6 V (only `lsmirror_1` converts there).

Well plan: every converter pfet, the DCVS input inverter's VDDL pfet included,
sits in the cell's one VDDH well (body VPB). Measured on the same extraction with
only that pfet's body moved to VDDL (what a VDDL well would give): the falling
edge of `lsdcvs_1` improves from 230 to 215 ps at tt, 10 fF, the rising edge not
at all; a VDDL well of its own would cost at least 2.73 um (6 sites:
nwell.2a to both VDDH wells plus a tap) on a 10-site cell. LVS sees the true body
(VPB) of every pfet.

## Extraction: R and C

Every post-layout figure (the benches, the Liberty, the sizing loop) comes from
Magic's extraction with parasitic R and C (`gen/build.tcl`: `extresist` splits each
net into its li1, poly, metal, contact and well resistors; `gen/pexcheck.tcl`
refuses a netlist with a net left open). `make cells` also writes the C-only view
(`build/pexc`), and `reports/extraction.md` runs the same bench on both: at tt,
10 fF, the resistance adds 5 to 11 % to the drive-1 and -2 cells' delays, 16 to
30 % to the wide inverters' (`inv_16` +20/+30 % rise/fall, with its met1
straps; +104/+179 % before them), 5 to 11 % to the buffers', and to
`lsdcvs_1` +5/+0.1 %: over the 2 % at which the published figures must include
it, so R and C is the default (`TS_PEX_VIEW=rc`; `c` is the old view). The cost
is simulation time: the bench on the 16 row cells at tt took 69 s instead of
26 s in the same `make -j2` (a shared machine), an `inv_1` step of the loop 1.3 s (beside a second
loop) instead of 0.8 s.

## The same numbers on every machine

The committed Liberty must equal the one CI regenerates, byte for byte, so
every number must come out the same on another machine and from another
checkout. Two things moved it (measured: CI's regenerated tt Liberty
differed from ours in one internal-power row of `inv_4`, by 3e-4), and a
third moved the time a simulation takes:

- Magic orders an extracted netlist's elements, and numbers the nodes
  `extresist` splits, by hash tables some of which hash on pointers, so the
  netlist changed with the address layout (five runs of `lsdcvs_1`, five
  netlists), and ngspice's matrix, pivots and last digits with it.
  `gen/magicrun.tcl` runs every Magic extraction (`make cells`, the loop's
  steps, the hs peers, the kit level shifter) without address randomisation
  (`setarch -R`), with a fixed environment, from a copy of the sources in a
  folder of fixed name length: the same netlist from every checkout.
- The characterisation measured its first slew's edges from the operating
  point, whose solution depends on the path its iteration takes; each deck
  now runs one unmeasured cycle first (`char::segments`), so the first
  measured edge starts from a state the transient settled.

- Magic writes a netlist's elements in the order of its hash tables, so any
  change to a generator reshuffled the extraction of a cell it did not
  change. Every extraction the benches read is rewritten in a canonical
  order (`pexcheck::order`, `gen/pexcheck.tcl`: devices, then resistors,
  then capacitors, each sorted by its nodes and value, and renamed in that
  order), so two extractions of a layout differ only where `extresist`
  numbered the split nodes differently: that numbering still follows
  Magic's heap, and a new generator file moves it for every cell (seen when
  `lsdiode` and `lsnres` came in), as does code taken out of one: when the
  converters' damage procedures left `gen/` for `tests/faults/` (commit
  2ef76af), the R+C netlists of `lsdiode_4` and `lsmirror_1` came out
  renumbered, and the tt Liberty's leakage of `lsdiode_4` moved in its
  eighth digit (109.508401 to 109.508392 nW; `make update-views`,
  2026-12-17). The timing and energy tables did not move. An edit to any
  file under `gen/` can therefore change the digests of `reports/signoff.md`
  and needs `make signoff` before it lands.

Every ngspice deck uses ngspice's default matrix solver, Sparse 1.3, and no
longer KLU (`sim::models`). KLU was faster where it behaved (`buf_16`'s tt
characterisation deck 60 s against 134 s, the same iterations), but how many
Newton iterations it needs depends on the order of the netlist's elements,
and in some orders it fails to converge at most time points: `lsdcvs_4` in
Magic's order (its tt characterisation 1358 s instead of 34), then, in the
canonical order, `lskeep_4` (its tt deck's first 120 ns: 672 thousand
iterations and 4638 rejected time points; 18 thousand and none with the
same elements in reverse order). Sparse takes 18 thousand iterations in
both orders and gives the same results to the last printed digit: slower
on the large cells, never pathological.

## The sizing loop

`make size CELL=<cell>` sizes one cell, `make -j8 size-all` every cell (results
committed in `sizing/`, `reports/sizing.md`). One step paints the cell from a
parameter vector, extracts it with parasitic R and C and runs one ngspice session at tt
with every vector and measure at 5 and 10 fF (and a drive load that guards the
cell's drive); converters also run at ss, which must switch too, and a
converter made for a lower VDDL (`lsdcvslv_*`, `vddl_min 0.8`) is costed at tt
with VDDL at 0.8 V and must also convert at 0.8 V at the four other sweep
corners (ss -40 C, ss 100 C, fs -40 C, sf -40 C): six ngspice sessions a step,
about 30 s. A row cell's
input capacitance (the bench's input charge over both edges) may not exceed the
larger of its sky130hs peer's pin capacitance (platform Liberty) and its seed's:
the cost sees an ideal input, and without that guard the loop turned `inv_1`
into a copy of `inv_2`. Converters have no input guard (the pass-gate
converters' input charge is mostly their keeper fought through the pass device:
10.9 fF at the `lspass_1` seed, against the kit level shifter's 6.0 fF); their
figure is in `reports/sizing.md`. The cost is a
weighted sum of the worst and the mean delay, energy and area (clock cells add
the edge skew); the weights are one table, `loop/weights.tcl`, printed with every
result. Coordinate descent over the parameters of the topology's table, each
moved by its kind: widths (20 %, 10 %, 5 %, then one grid step per
finger), finger counts (a width re-split over more fingers never drops below
its device's minimum per finger: the total grows instead, so a width at its
minimum can still gain a finger), gate lengths, switches (a chain stage's
met1 straps, `st<i>`, on or off), device flavours (each other flavour of the
device's kind) and each stage's n/p ratio (the
pfet widened and the nfet narrowed by the same width, so the input capacitance
stays: with the input guard at its bound, as for `inv_2`, no single width could
move), deterministic (a rerun from the seed
without the cache gives the same widths, test
`loop_rerun_from_seed_without_cache_gives_committed_widths`), never over the area
bound (the sky130hs peer's width or the seed's, read from the platform LEF), with
evaluated points cached in `build/loop/cache`. The bench runs ngspice with
`OMP_WAIT_POLICY=passive`: ngspice is linked with OpenMP, whose waiting
threads spin, and two sessions sharing two cores (`make -j2` on a 2-core
machine) ran an order of magnitude slower than one alone. Steps per cell and the `size-all` wall time are
in `reports/sizing.md`; an inverter step (paint, extract, simulate) took 0.8 s
on average here with parasitic C, 1.3 s with R and C (`build/loop/<cell>/size.log` gives each
step's time). Every result beats its seed on post-layout delay at 10 fF
(`loop_results_beat_seed_within_area_bound`). The seeds strap the stages of
eight fingers or more (`st<i> 1`) and leave the others unstrapped; the loop
keeps or drops each strap (the strap costs input capacitance: on `inv_4` it
took the seed from 10.2 to 11.3 fF, over the peer's 10.8 fF, for 1 % of delay,
so the loop leaves `inv_4` unstrapped).

`tclsh loop/size.tcl <cell> -wider 1 -out <file>` sizes the alternative one
site wider than the area bound (issue "Row cells faster than sky130hs"). Run
for every row cell, it gives the committed widths again for all but `buf_8`
and `buf_16` (elsewhere the input-capacitance and drive guards bind, not the
area). `buf_8` at 13 sites reaches 69/91 ps at 10 fF against the peer's
72/92 (ratio 0.99); `buf_16` at 23 sites 79/80 ps against 68/89 (0.89), but
on the bench of `reports/rowcells.md` (`sim/postlayout.tcl -slew 70 -loads
fo16`) it is 8 % slower than the 22-site cell at FO16, 1.15 times its peer.
Neither beats its peer at every point, so no wider variant is offered.

## The routed block

`block/` holds a two-domain block (`reports/block.md`): a 1.26 V island
(`u_isl`, its own voltage area, rows on VDDL) with every row cell under its
1.26 V name, nine chains leaving it through the nineteen converters (each chain feeds two, one three), which stand in a
column beside the well gap and take VDDL on their met2 straps, and VDDH logic with
our clock buffers on the clock and sky130hs flops and gates. A plain OpenROAD Tcl
script (`block/flow.tcl`) does it in seconds. **`block/README.md` is the example
to copy**: the UPF subset OpenROAD takes (power domains, the island's voltage
area), the island taps, power by domain, the VDDL strap wiring, the `_1v26`
binding for timing, and what OpenROAD could not do with what the flow does
instead. The block is clean in Magic `drc(full)` and the kit's KLayout deck, and
matches its netlist in netgen LVS.

## Using the library in ORFS

`make dist` writes the folder a user copies whole,
`build/dist/trimsizer-<VERSION>/`: one GDS holding every LEF macro (the `_1v26`
twins under their own names), the LEF, every Liberty corner, the Verilog, the
CDL with numeric widths (for block LVS), Magic's extraction of each cell with
parasitic C (`spice/`), the datasheets, the LICENSE (Apache-2.0) and
`orfs/config.mk`, a platform fragment for sky130hs. `dist/check.tcl` checks the
folder (`tests/dist.test.tcl`). In a design's `config.mk`:

```
include <folder>/orfs/config.mk
```

It adds the LEF, the tt Liberty and the GDS (ADDITIONAL_LEFS/LIBS/GDS) and puts
in DONT_USE_CELLS, each with its reason on the line, the kit's inverters and
buffers (ours replace them), our `_1v26` twins and converters (a design
instantiates them by name), and the pass-gate converters (not recommended).
Two things a user must know:

- **Two variables the platform overrides.** sky130hs's `config.mk` sets
  `MIN_BUF_CELL_AND_PORTS` and `ABC_DRIVER_CELL` with `=` after reading the
  design config, so a design's own setting is ignored. The fragment sets them
  with `override export` (GNU make keeps an override against later plain
  assignments); without the fragment, give them on the command line:
  `make DESIGN_CONFIG=... MIN_BUF_CELL_AND_PORTS="trimsizer__buf_4 A X" ABC_DRIVER_CELL=trimsizer__buf_1`.
  (`tests/orfs.test.tcl` shows the kit's `buf_4` coming back without the
  override.)
- **DONT_USE at floorplan.** ORFS's floorplan step runs `repair_timing` before
  any `set_dont_use` (ORFS calls it from placement on), so it may swap our
  cells for kit cells. The fragment sets `PRE_FLOORPLAN_TCL` to its
  `orfs/dont_use.tcl`, which calls `set_dont_use $::env(DONT_USE_CELLS)` first.

ORFS's sky130hs KLayout tech file maps no LEF/DEF layer with KLayout 0.30:
`6_final.gds` carries its routing on GDS 1/0 to 12/0, which no deck reads (the
kit-only gcd too). `make orfs` gives ORFS the same tech file with the PDK's
`sky130A.map` added (`KLAYOUT_TECH_FILE=` on the command line; the platform
sets it with `=`).

`make orfs` is the proof, in `make` and `make test`: ORFS's own
`designs/sky130hs/gcd`, run by ORFS's Makefile with `orfs/gcd/config.mk` (the
gcd config plus the fragment; results under `build/orfs/ours/`). It asserts
route DRC 0, no antenna violation, no max-slew or max-capacitance violation on
our outputs, our cells in the final netlist and no kit inverter or buffer, and
a clean `6_final.gds`: Magic `drc(full)`, the kit's KLayout deck, netgen LVS
(our cells against their CDL). `reports/orfs.md` puts area, power and worst
slack beside the kit-only gcd, whose figures `make orfs-baseline` writes to
`reports/orfs_baseline.tcl` (committed; not part of `make`).

## Releases

`VERSION` holds the version (today 0.1.0; it names the dist folder and is the
`revision` of every Liberty file), `CHANGELOG.md` what each version holds.
`make release` tags `v<VERSION>` on HEAD only when the tree is clean, `make
test` passed on that very commit (it records the commit in
`build/tests/result.txt`) and `SHORTFALLS.md` holds no row; otherwise it prints
the list, says why and exits non-zero (`tests/release.test.tcl`). No release
has been cut: the list is not empty.

## Planted faults

Every deliberate test bug of the project is a file in [tests/faults/](tests/faults/):
a patch against the source tree, applied to a copy of the tree, or a script
that damages a copy of a built layout, view, netlist or report.  No
product script holds a fault or a switch that plants one.  Each file's
first lines say that it is a deliberate test bug, what it damages and what
must catch it; [tests/faults/list.tcl](tests/faults/list.tcl) is the fixed
list, and `make test` runs every row on every landing (the test named
plants it with `fault::plant` and asserts the catch).  This table is written
by `tclsh tests/faults/readme.tcl -write` from that list.

| fault | file | planted into (always a copy) | must be caught by | test |
|---|---|---|---|---|
| li_space | li_space.mag.tcl | the layout of trimsizer__buf_1 (li1 spacing li.3 minus 0.05 um) | Magic drc(full) and the kit's KLayout deck (checks/arrange.tcl) | damage_li_spacing_caught_by_both_drc_tools |
| poly_space | poly_space.mag.tcl | the layout of trimsizer__buf_4 (poly spacing poly.2 minus 0.06 um) | Magic drc(full) and the kit's KLayout deck (checks/arrange.tcl) | damage_poly_spacing_caught_by_both_drc_tools |
| contact | contact.mag.tcl | the layout of trimsizer__buf_1 (the last stage's only gate contact) | LVS (checks/lvs.tcl) | damage_only_contact_of_a_node_caught_by_lvs |
| swap_pins | swap_pins.mag.tcl | the layout of trimsizer__inv_1 (A and Y labels exchanged) | LVS (checks/lvs.tcl) | damage_swapped_input_output_labels_caught_by_lvs |
| cut_inner | cut_inner.mag.tcl | the layout of trimsizer__buf_2 (stage 1 to stage 2 cut) | LVS (checks/lvs.tcl) | damage_inner_node_cut_caught_by_lvs |
| keeper_contact | keeper_contact.mag.tcl | the layout of trimsizer__lskeep_1 (node m's contact) | LVS (checks/lvs.tcl) | damage_keeper_intermediate_contact_caught |
| nres_cut | nres_cut.mag.tcl | the layout of trimsizer__lsnres_1 (MR3's gate contact) | LVS (checks/lvs.tcl); the bench does not catch it | damage_nres_resistor_gate_cut_caught_by_lvs |
| dcvs_swap | dcvs_swap.mag.tcl | the layout of trimsizer__lsdcvs_1 (in and inb exchanged) | LVS (checks/lvs.tcl) and the post-layout bench (sim/postlayout.tcl) | damage_dcvs_inputs_swapped_caught_by_lvs_and_simulation |
| diode_cut | diode_cut.mag.tcl | the layout of trimsizer__lsdiode_1 (MD3's gate-to-drain tie) | LVS (checks/lvs.tcl); the bench does not catch it | damage_diode_tie_cut_caught_by_lvs |
| mirror_diode | mirror_diode.mag.tcl | the layout of trimsizer__lsmirror_1 (MP2's diode connection) | LVS (checks/lvs.tcl) | damage_mirror_diode_cut_caught_by_lvs |
| lvtn_whole | lvtn_whole.mag.tcl | the layout of trimsizer__lsdcvs_2 as tests/cases/flavours sizes it (lvtn band whole) | the Vt implant check (checks/vt.tcl) | vt_implant_over_a_standard_nfet_is_caught |
| lvs_width | lvs_width.patch | sizing/trimsizer__inv_2.tcl (wn1 +0.2 um; layout as built) | LVS (checks/lvs.tcl: property errors) | lvs_catches_a_width_mismatch |
| lvs_ports_row_signal | cdl_ports_swap.tcl | a copy of cdl/trimsizer__inv_2.cdl (.SUBCKT line: Y before A) | LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it | lvs_fails_ports_swapped_row_signal |
| lvs_ports_row_supply | cdl_ports_swap.tcl | a copy of cdl/trimsizer__inv_2.cdl (.SUBCKT line: VPB and VPWR exchanged) | LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it | lvs_fails_ports_swapped_row_supply |
| lvs_ports_ls_signal | cdl_ports_swap.tcl | a copy of cdl/trimsizer__lsdcvs_1.cdl (.SUBCKT line: X before A) | LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it | lvs_fails_ports_swapped_ls_signal |
| lvs_ports_ls_supply | cdl_ports_swap.tcl | a copy of cdl/trimsizer__lsdcvs_1.cdl (.SUBCKT line: VDDL and VPWR exchanged) | LVS alone (checks/lvsjudge.tcl: port order); netgen's report, DRC and the benches pass it | lvs_fails_ports_swapped_ls_supply |
| lvs_w_wide | cdl_device.tcl | a copy of cdl/trimsizer__inv_2.cdl (XMN W 1.285 um, built 1.27: +1.2 %, past the kit's 1 %) | LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it | lvs_fails_width_just_past_tolerance_wider |
| lvs_w_narrow | cdl_device.tcl | a copy of cdl/trimsizer__inv_2.cdl (XMN W 1.255 um, built 1.27: -1.2 %) | LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it | lvs_fails_width_just_past_tolerance_narrower |
| lvs_l_long | cdl_device.tcl | a copy of cdl/trimsizer__lsdcvs_1.cdl (XMNI L 0.152 um, built 0.15: +1.3 %) | LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it | lvs_fails_length_just_past_tolerance_longer |
| lvs_l_short | cdl_device.tcl | a copy of cdl/trimsizer__lsdcvs_1.cdl (XMNI L 0.148 um, built 0.15: -1.3 %) | LVS alone (checks/lvsjudge.tcl: property errors); DRC and the benches pass it | lvs_fails_length_just_past_tolerance_shorter |
| lvs_report_cut | lvs_report_cut.tcl | a copy of netgen's LVS report of trimsizer__inv_2 (its second half gone) | the LVS verdict (checks/lvsjudge.tcl: cut short) | lvs_fails_on_a_report_cut_short |
| lvs_report_garbled | lvs_report_garbled.tcl | a copy of netgen's LVS report of trimsizer__inv_2 (its middle third XORed with 0x5a) | the LVS verdict (checks/lvsjudge.tcl: unparsed lines) | lvs_fails_on_a_garbled_report |
| block_ports_swap | cdl_ports_swap.tcl | a copy of cdl/trimsizer__buf_4.cdl that the block's LVS reads (.SUBCKT line: X before A) | the block's LVS (block/lvs.tcl: port order); netgen's report passes it | block_lvs_catches_ports_swapped_in_a_schematic |
| cdl_unknown_width | cdl_unknown_width.patch | cdl/trimsizer__inv_1.cdl (a width the topology lacks) | the CDL filler (checks/lvslib.tcl) | cdl_placeholder_outside_the_parameter_table_is_refused |
| sizing_below_min | sizing_below_min.patch | sizing/trimsizer__inv_1.tcl (wn1 0.4, below 0.42 um) | the generator's check (gen/build.tcl) | loop_result_edited_below_minimum_is_refused |
| template_nwell_y1 | template_nwell_y1.patch | tech/template.tcl (nwell_y1 1.66 to 1.70 um) | the platform check (tech/platform.tcl) | platform_mismatch_named |
| pex_port_open | pex_port_open.tcl | the R+C extraction of trimsizer__inv_1 (port Y's resistors) | the extraction check (gen/pexcheck.tcl) | extraction_open_net_is_refused |
| pex_net_cut | pex_net_cut.tcl | the R+C extraction of trimsizer__buf_1 (an internal net cut) | the extraction check (gen/pexcheck.tcl) | extraction_open_net_is_refused |
| kit_copy | kit_copy.rb | sky130hs cells written to a scratch folder under names of ours | the copy check (checks/xor.tcl) | xor-positive-control |
| lef_no_gatearea | lef_no_gatearea.tcl | lib/trimsizer.lef (an ANTENNAGATEAREA of trimsizer__buf_2) | the LEF antenna figures against the extraction (tests/antenna.test.tcl) | views_lef_antenna_gatearea_removed_is_caught |
| lef_pin_moved | lef_pin_moved.tcl | lib/trimsizer.lef (a rectangle of trimsizer__buf_2 A moved 1 um) | the LEF pin check (char/lefcheck.tcl) | views_lef_pin_moved_off_its_shape_is_caught |
| lib_no_arc_sta | lib_no_arc.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__buf_2's arc) | OpenSTA timing a chain through every cell (tests/views.test.tcl) | views_sta_arc_deleted_is_caught |
| lib_delay_halved | lib_delay_halved.tcl | lib/trimsizer__tt_025C_1v80.lib (one cell_rise entry of trimsizer__inv_2) | the Liberty re-simulation (char/libcheck.tcl) | views_liberty_delay_halved_is_caught |
| lib_input_power | lib_input_power.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_16's input pin given the internal_power char/liberty.tcl wrote before the chain test) | the chain test (sim/chain.tcl): the inv chain's cell past 3 % high | power_chain_catches_input_pin_internal_power_as_written_before |
| lib_rise_power_halved | lib_rise_power_halved.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__buf_16's output rise_power table, VPWR, halved) | the chain test (sim/chain.tcl): the buf chain's cell past 3 % low | power_chain_catches_one_rise_power_halved |
| lib_vddl_to_vpwr | lib_vddl_to_vpwr.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__lsdcvs_1's VDDL internal_power booked to VPWR) | the chain test (sim/chain.tcl): the converter's VDDL energy past 3 % low | power_chain_catches_a_converters_vddl_energy_booked_to_vpwr |
| lib_cap_x10 | lib_cap_x10.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's input capacitance) | the Liberty re-simulation (char/libcheck.tcl) | views_liberty_input_capacitance_x10_is_caught_by_the_resimulation |
| lib_no_cell_fall | lib_no_cell_fall.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's cell_fall) | the Liberty re-simulation (char/libcheck.tcl) | views_liberty_missing_table_is_named |
| lib_no_arc | lib_no_arc.tcl | lib/trimsizer__tt_025C_1v80.lib (trimsizer__inv_2's arc) | the Liberty re-simulation (char/libcheck.tcl) | views_liberty_missing_table_is_named |
| block_straps_unjoined | block_straps_unjoined.tcl | the routed block's DEF (the converters' VDDL strap vias) | the block's LVS (block/lvs.tcl) | block_lvs_catches_unjoined_vddl_straps |
| block_well_gap | block_well_gap.tcl | the routed block's DEF (converter ls0 in the well gap) | both DRC tools on the block (block/magic.tcl, the KLayout deck) | block_drc_catches_well_gap |
| block_island_1v8 | block_island_1v8.tcl | the routed block's netlist (island cells at 1.8 V) | the block's STA check (block/sta.tcl) | block_sta_catches_island_at_1v8 |
| orfs_result_figures | orfs_result_figures.tcl | ORFS gcd's result (one figure at a time) | the ORFS judge (orfs/judge.tcl) | orfs_judge_fails_on_each_damaged_figure |
| orfs_lvs_inv_swap | orfs_lvs_inv_swap.tcl | ORFS gcd's flat netlist (A and Y of one trimsizer__inv_1) | LVS of the final GDS (block/lvs.tcl) | orfs_lvs_fails_on_netlist_damaged_at_our_cell |
| orfs_met1_square | orfs_met1_square.rb | ORFS gcd's final GDS (a 0.10 um met1 square) | the kit's KLayout deck (m1.1) and Magic drc(full) (block/magic.tcl) | orfs_drc_fails_on_damaged_final_gds |
| orfs_no_override | orfs_no_override.tcl | the dist folder's orfs/config.mk (override removed) | ORFS's own make print- of the settings | orfs_fragment_override_beats_the_platform_setting |
| orfs_tight_slew | orfs_tight_slew.tcl | ORFS gcd's final SDC (max transition 1 ps) | the slew check (orfs/final.tcl) | orfs_slew_check_fails_on_damaged_limit |
| dist_gds_missing_macro | dist_gds_missing_macro.tcl | the dist folder's gds/trimsizer.gds (a macro's cell) | the dist check (dist/check.tcl) | dist_check_fails_on_gds_missing_a_macro |
| dist_lef_size | dist_lef_size.tcl | the dist folder's lef/trimsizer.lef (trimsizer__inv_2's SIZE) | the dist check (dist/check.tcl) | dist_check_fails_on_lef_size_unlike_gds |
| dist_lib_missing_cell | dist_lib_missing_cell.tcl | the dist folder's lib/trimsizer__ss_100C_1v60.lib (a cell renamed) | the dist check (dist/check.tcl) | dist_check_fails_on_liberty_missing_a_cell |
| dist_cdl_width | dist_cdl_width.tcl | the dist folder's cdl/trimsizer.cdl (XMN4 of trimsizer__lsdcvs_2) | the dist check (dist/check.tcl) | dist_check_fails_on_cdl_width_unlike_layout |
| dist_cdl_ports_swap | cdl_ports_swap.tcl | the dist folder's cdl/trimsizer.cdl (.SUBCKT trimsizer__inv_2_1v26: Y before A) | the dist check (dist/check.tcl: port order) | dist_check_fails_on_cdl_ports_swapped |
| dist_dontuse_no_reason | dist_dontuse_no_reason.tcl | the dist folder's orfs/config.mk (a DONT_USE's reason) | the dist check (dist/check.tcl) | dist_check_fails_on_dont_use_without_reason |
| signoff_digest | signoff_record.tcl | reports/signoff.md (trimsizer__buf_4's pex digest) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_one_changed_digest |
| signoff_missing | signoff_record.tcl | reports/signoff.md (trimsizer__lsdcvs_2's row) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_a_cell_missing_from_the_record |
| signoff_garbled | signoff_record.tcl | reports/signoff.md (a column of trimsizer__inv_1's row) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_a_garbled_or_cut_record |
| signoff_cut | signoff_record.tcl | reports/signoff.md (cut before the verdicts) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_a_garbled_or_cut_record |
| signoff_verdict | signoff_record.tcl | reports/signoff.md (a verdict of trimsizer__inv_2) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_a_garbled_or_cut_record |
| signoff_input | signoff_record.tcl | reports/signoff.md (the digest of sim/bench.tcl) | the sign-off gate (checks/signoff.tcl) | signoff_gate_names_what_changed_in_the_build |
| signoff_output | signoff_record.tcl | reports/signoff.md (the digest of a Liberty it wrote) | the sign-off gate (checks/signoff.tcl) | signoff_gate_fails_on_an_output_edited_after_the_run |
| netlist_line_added | netlist_line_added.tcl | the extraction of trimsizer__clkinv_4 (build/pex) | the sign-off gate (checks/signoff.tcl) | signoff_gate_names_what_changed_in_the_build |
| ci_past | citime_record.tcl | reports/citime.md (1 s past 40 minutes) | the goal ci_time (reports/goals.tcl) and the list (reports/shortfalls.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_test_failed | citime_record.tcl | reports/citime.md (a failed test) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_stage_failed | citime_record.tcl | reports/citime.md (a failed stage) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_eight_cores | citime_record.tcl | reports/citime.md (a run on eight cores) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_two_of_eight | citime_record.tcl | reports/citime.md (two jobs on eight cores) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_no_tests | citime_record.tcl | reports/citime.md (no test ran) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_garbled_time | citime_record.tcl | reports/citime.md (an unparsed wall time) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_garbled_results | citime_record.tcl | reports/citime.md (unparsed test results) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |
| ci_cut | citime_record.tcl | reports/citime.md (cut before the wall time) | the goal ci_time (reports/goals.tcl) | ci_time_judges_the_first_run_of_the_record |

## CI time

Every landing runs `.ci/run` (`make test`): the flow's stages on all the
machine's cores (`nproc`; the long ones in one `make -k` run, overlapping),
then the tests. The table of the
last measured runs, each on a clean clone with an empty HOME, stage by stage,
naming its commit and date, is `reports/citime.md` (written by
`reports/citime.tcl` from the captured output of `.ci/run`); its two-core
column is the goal `ci_time` (the request's limit is 60 minutes, this
project's 40, a third kept for the cells still to come), met only by a run
in which every stage and test passed (`tests/citime.test.tcl`).

Last measured, 2026-12-17 (`reports/citime.md`), on two cores (`taskset -c
0,1`, empty HOME): commit 16a5b65, 1921 s (32.0 min): the flow 1643 s (sim
and the tt characterisation overlapping, ORFS ending last), the tests 258 s;
107 passed, 0 failed. Commit 34a36af, two hours earlier on the same machine
(the other six cores running `make signoff`): 1640 s (27.3 min), 105
passed, 0 failed (its dist stage ended at 1066 s, the later run's at 1386
s; why the two differ was not measured). On all eight
cores, commit 7a1091b (34a36af with the sign-off rerun's record and one
message of the gate reworded): 880 s (14.7 min), 105 passed, 0 failed.
Before this change (76c2667, two cores) CI took 6517 s (the measurement the
issue that asked for this change gives).

What costs, in the two-core clean-clone runs of 4548259 and c967688 (CPU
seconds, one ngspice thread per session): the tt characterisation of every
cell about 2700 (the 19 converters about 1880 on Sparse, the 16 row cells
about 840 on KLU; `lsdiode_4` alone 270), the function checks every landing
runs about 1000 (tt, ss, ss -40 C and tt at each converter's own minimum
VDDL on the R and C extraction, 1 ps steps), the kit's level shifters about
50 and the sky130hs peers about 65 (each one session), the Liberty
re-simulation at tt about 200, ORFS's gcd about 270, the tests about 480
(the loop's rerun of `inv_1` from its seed 190 of it). With two cores the
flow cannot end much before half its CPU time.

Measured to make the decks cheaper without moving a figure (the tt
characterisation of every cell, 2026-12-17, on the canonical netlists):
- KLU against Sparse: the row cells 842 CPU-s against 1581, with the same
  Newton iterations and every Liberty value within 0.05 %: adopted for every
  deck that holds only row cells of ours. On the converters KLU was not
  safe: `lskeep_4`'s and `lsdcvslv_4`'s large-load decks ran more than ten
  times Sparse's time, `lsdiode_1`'s leakage deck found no operating point,
  `lsdcvslv_2` moved a leakage by 2.1 %: they stay on Sparse.
- A reduced R network: Magic's `extresist tolerance` at 100, 1000 and 10^6
  gives byte-identical netlists to 10 (with `extresist all` every net is
  extracted; the tolerance removes no resistor). `extresist threshold 1`
  (ohm) takes a quarter of the resistors out, but leaves `lsdcvs_2` and
  `lsdcvs_4` with VPWR open (at 10 ohm, 13 cells), moves five row cells'
  small delays by up to 4 % and saves only 15 % of the CPU (the transistors
  stay): not adopted.
- A 4 ps largest step in the function bench (instead of ngspice's 1 ps
  default) would take a converter's check to a fifth to a third of its CPU,
  but moves transitions by up to 2.7 % (`inv_16`) and 0.7 % on the
  converters: not adopted (a figure would be less true).

`make signoff` (everything else: 513 function checks, 243 characterisations
at thirteen corners, their re-simulation, the drive study and the VDDL
sweep), run on a clean clone of commit 34a36af on 2026-12-17 (17:44 to
19:44 UTC, `/usr/bin/time -v taskset -c 2-7 make signoff`: six jobs on six
cores, a two-core CI run on the other two for its first 27 minutes), took
7169 s (1 h 59 min) and 41,788 CPU seconds (user and system). The times
its jobs print add up to 21,346 s for the VDDL sweep's 45 sessions (those
at VDDL 0.4 to 0.7 V, whose period is 1 us, take 12 to 20 minutes each and
hold every converter: the sweep's longest jobs set the run's end) and
18,261 s for the 243 characterisations; the re-simulation of the thirteen
corners took 341 s. It reproduced the record of the run before it
(commit af388b5, 15:48 UTC) byte for byte: the thirteen Liberty files,
`lib/trimsizer.v`, `reports/vddl.md`, every digest and verdict of
`reports/signoff.md` (its Run line alone changed; the committed record is
this run's). `make signoff` was not run on two cores: by its CPU time it
would take at least 20,900 s (5.8 hours) there; on all eight cores, see
the next run.

Run again on a clean clone of commit 2ef76af (the converters' damage
procedures moved out of `gen/`, which renumbered two R+C netlists; its tt
Liberty first brought up to date by `make update-views`) on 2026-12-17
(22:07 to 23:26 UTC, `taskset -c 0-7 make signoff`: eight jobs on the
eight cores, nothing else running but a few seconds of tests), it took 4747 s
(1 h 19 min; CPU time not measured). It changed the record's digests of
`lsdiode_4` and `lsmirror_1` alone: the thirteen Liberty files,
`lib/trimsizer.v`, `reports/vddl.md` and every verdict came out byte for
byte as committed (the committed record is this run's).

## Known limits

- The Liberty check (`make libcheck`, in the views stage) re-simulates every
  arc of every cell at each committed corner at three points off the index
  (0.045 ns / 7 fF, 0.18 ns / 30 fF, 0.7 ns / 45 fF per unit drive); a
  wrong entry far from those points would not be caught. Arcs off by more
  than 3 % are rows of the list of figures not yet met (goal `lib_accuracy`).
- The thirteen Liberty corners outside CI, and the function checks at the
  corners CI does not run, are `make signoff`'s: CI does not re-simulate them
  itself. It recomputes the digests of everything they depend on (each cell's
  extractions, the bench, characterisation and sign-off scripts, the corner
  table, the function models, the kit's model files) and of the files the
  run committed, and fails where one differs from `reports/signoff.md`; a
  change the digests do not see (a tool of another version on the same
  files) is not caught until the next `make signoff`.
- The VDDL sweep (`sim/vddl.tcl`, in `make signoff`) holds every converter at
  one corner and VDDL in one ngspice session (45 sessions): the one place a
  session holds more than one cell of ours.
- `yosys read_verilog` needs `-specify` for `lib/trimsizer.v`.
- `lsdcvslv_*` convert at fs -40 C and 0.8 V on the R and C extraction but not
  on the C-only one (the output reaches 1.39 V): the loop sized them to the edge
  of their guard. A guard with margin (a lower VDDL than the stated one) is the
  next step.
