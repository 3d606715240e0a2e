# How trimsizer measures

Every bench, report, datasheet and Liberty table of this repository measures
the same way, so that figures compare across our cells, against the kit's
cells, and from one release to the next. This page is the project's own
statement of those conventions; each row names the code that applies it.

| quantity | how we measure it | where |
|---|---|---|
| corners (reports, pass marks) | `tt`: tt models, 25 C; `ss`: ss models, 100 C; converters are also reported at ss, -40 C. VDDH = VPWR = VPB = 1.80 V, VDDL = 1.26 V (70 % of VDDH), VGND = VNB = 0 V, unless a table says otherwise | `sim/bench.tcl` (`sim::corners`, `sim::vddh`, `sim::vddl`) |
| low VDDL | a converter "converts" at a VDDL when, at every sweep corner (tt 25 C, ss -40 C, ss 100 C, fs -40 C, sf -40 C; VDDH 1.80 V), its function and full swing hold at 5 and 10 fF with each edge settled within half the bench period; a converter that states a minimum VDDL (`gen/cells.tcl` `vddl_min`) is sized there and checked there (the `*_vmin` corners: tt in `make sim`, the others in `make signoff`, 20 ns period, or the cell's own `period_vmin`: `lsmirror_1` at 0.5 V runs the sweep's 1 us), and its Liberty's `input_voltage_range` starts there | `char/corners.tcl` (`sweep`), `sim/vddl.tcl` |
| corners (Liberty) | named as the kit names them, `<process>_<temperature>_<supply>`, a converter corner below VDDL's own tolerance with its second supply appended, `..._lv<VDDL>` (tt 25 C and ss -40 C at VDDL 1.0 and 0.8 V: each holds only the converters made for that VDDL, those whose floor, their stated minimum VDDL or else 1.13 V, is at or below it); the set is one table | `char/corners.tcl` (`corners::vddl_floor`) |
| models | only the FET parameter and model files of a corner, read in place from `$PDK_ROOT/sky130A/libs.tech/combined/continuous` | `sim::models` |
| input stimulus | an ideal ramp whose 20-80 % time is the stated slew (50 ps unless stated); it swings 0..VDDL for converters and 0..VDDH (the cell's own supply) otherwise | `sim::timeline` |
| input stimulus (Liberty) | the characterisation and its re-simulation drive each input with a driven edge of the table's slew instead: the shape of a gate's output (our `trimsizer__inv_2` at tt into 40 fF from a 10 ps ramp, normalised to its 20-80 % time; its last fifth creeps to the rail, which a linear ramp leaves out), so that a table holds what the cell does behind a real driver | `sim::edge` (`sim/edgeshape.tcl` measures it), `char::deck`, `char/libcheck.tcl` |
| delay | from 50 % of the input swing to 50 % of the output swing; rise and fall are named by the output edge | `sim::deck`, `char::deck` |
| transition | 20-80 % of the output swing (Liberty `slew_lower/upper_threshold_pct` 20/80) | same |
| load | an ideal capacitor on the output: 5 fF and 10 fF in the tables; Liberty load indexes scale with the drive | `sim::loads`, `char::indices` |
| energy | per full output cycle: the integral of V x I of each supply over one period, leakage subtracted, the input source's energy excluded; reported per supply (VDDH, VDDL) and in total, in fJ | `sim::deck` (measures), `sim::run` |
| dynamic power | energy per cycle x frequency, 100 MHz unless stated | `reports/levelshifters.tcl` |
| Liberty power | an output pin's `internal_power`, one group per supply (`related_pg_pin` VPWR; a converter's second group VDDL): the energy that supply gives over the output edge, leakage subtracted, the load's C V^2 taken off the rising edge; input pins carry none (every cell has one input and switches its output on every input edge, and the energy a driver delivers into the pin is the driver's); `leakage_power` per input state. A flow adds per toggle the table's energy (input slew, load) and the net's C V^2 / 2 at its driver's supply, and the leakage | `char/liberty.tcl`; held against ngspice by the chain test, `sim/chain.tcl` |
| leakage | mean supply current with the input held low and held high, times the supply voltage | `sim::run`, `char::run` |
| input capacitance | charge drawn from the input source over an edge, divided by the input swing (Miller effect included) | `sim::deck`, `char::run` |
| output swing | minimum and maximum of the output over a settled cycle; "full swing" means within 5 % of the rails | `sim/function.tcl` |
| function | the output, settled with the input held low and high, equals the Verilog model (`lib/trimsizer.v`) | `sim/function.tcl` |
| area | cell width (whole sites of 0.48 um) x 3.33 um | `build/geom/<cell>.tcl`, `tech/template.tcl` |
| netlist | the Magic extraction, with parasitic resistance and capacitance, of the generated layout; never the schematic, for any published figure | `gen/build.tcl` |
| devices | the kit's models as Magic extracts them from each device's painted flavour (`tech/template.tcl`, section `flavour`); the Vt implant of every gate in the GDS is checked against that flavour | `checks/vt.tcl` |
| peers | sky130hs cells: their platform Liberty at the same function and drive. The kit level shifter `sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_*`: its netlist in `$PDK_ROOT`, and a Magic extraction of its GDS built under `build/` | `reports/rowcells.tcl`, `sim/kitls.tcl` |
| seed papers | their published figures are printed beside ours for comparison only, never used as a pass mark | `reports/levelshifters.tcl`, `tests/fixtures/level_converters_load_table1.txt` |
| goals | every figure we aim for has one row in `reports/goals.tcl` with the command that measures it; those not met are listed in `SHORTFALLS.md` | `reports/shortfalls.tcl` |
