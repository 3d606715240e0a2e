# Changelog

Versions follow `VERSION`; `make release` tags `v<VERSION>` only when
`SHORTFALLS.md` is empty and `make test` passed on the commit. Nothing has
been released yet.

## Unreleased (0.1.0)

Cells
- Cells: inv 1/2/4/8/16, buf 1/2/4/8/16, clkbuf 2/4/8/16, clkinv 4/8, and
  the up-converters lsdcvs, lsdcvslv, lspass, lskeep in drives 1/2/4, each row
  cell with a 1.26 V twin `<cell>_1v26`. The pass-gate converters (lspass,
  lskeep) are built and checked but out of the release (DONT_USE): they fail
  at the cold and low-VDDL corners.
- `lsdcvslv_{1,2,4}`: the DCVS converter made for VDDL down to 0.8 V (an lvt
  input pfet, slower latch pfets), sized by the loop at 0.8 V with every sweep
  corner in its guard, checked there in `make sim`; its Liberty's
  `input_voltage_range` starts at 0.8 V.
- `lsdiode_{1,2,4}` (diode-limited DCVS) and `lsnres_{1,2,4}` (nfet-resistor
  limited DCVS, with a weak always-on pfet beside each resistor nfet so the
  latch gates reach VDDH): made for VDDL down to 0.8 V, sized by the loop
  there (stopped by an evaluation budget: goal `loop_converged`), must-fail
  copies `diode_cut` and `nres_cut` caught by LVS. `lsmirror_1`, a Wilson
  current-mirror converter made for VDDL 0.5 V (must-fail `mirror_diode`).
  `lsdiode` and `lsmirror` are out of the release (history-dependent rise
  delays, tens of nW static); 35 cells.
- Liberty at VDDL 1.0 and 0.8 V (tt 25 C and ss -40 C, `..._lv1v00`,
  `..._lv0v80`) for the released converters made for those VDDLs; every converter's
  `input_voltage_range` runs from its own floor.

Layout and sizing
- The converters' ngspice decks on ngspice's Sparse solver instead of KLU,
  whose convergence depended on the extraction's element order (30 Newton
  iterations per time point and a fifth of the points rejected on one
  order of `lskeep_4`); extractions written in a canonical element order.
  The row cells' decks on KLU (measured on the canonical order: the same
  iterations, every Liberty value within 0.05 %, 1.9 times faster).

CI and sign-off
- Every landing proves the request's checks at the typical and the slow
  corner (tt and ss, ss -40 C and tt at their own minimum VDDL for the
  converters), the tt Liberty and its re-simulation; `make signoff` the
  rest: the function check at every other corner, the thirteen other
  Liberty corners and their re-simulation, the converters' input drive, the
  VDDL sweep. Its record `reports/signoff.md` gives each cell's verdict per
  corner and a digest of every input its figures depend on; every landing
  recomputes the digests (`checks/signoff.tcl`) and fails, naming the cell
  and what changed, where one differs. A second `make signoff` (commit
  34a36af) wrote the same Liberty files, `lib/trimsizer.v`,
  `reports/vddl.md` and record, byte for byte, but for its Run line; a
  third (commit 2ef76af, after code left `gen/`) changed only the R+C
  netlist digests of `lsdiode_4` and `lsmirror_1`, whose split nodes Magic
  numbered anew, and the tt Liberty's leakage of `lsdiode_4` in its eighth
  digit.
- CI on a clean clone with an empty HOME: 1921 s on two cores (commit
  16a5b65; 6517 s before), `reports/citime.md`; the goal `ci_time` counts a
  run only when every stage and test passed.
- Every planted fault lives in `tests/faults/`: a patch applied to a copy of
  the tree or a script that damages a copy of a built layout, view, netlist
  or report, each opening with "Deliberate test bug", in one fixed list
  (`tests/faults/list.tcl`, 55 faults, each with the check that must catch
  it and the test that plants it; README's section "Planted faults" is
  written from it). No product script plants a fault: `checks/damage.tcl`
  and the converters' `damage` procs are gone; `orfs/final.tcl` reads no
  extra SDC, the block's scripts work in `<TS_BUILD>/block` alone (ORFS's
  checks in `build/orfs/<run>/block`), `checks/arrange.tcl` always builds
  the abutment array of the cells it is given, and the copy check takes
  kit cells only as the fault `kit_copy` writes them, under names of ours.
  `make test` installs Debian's `patch` when missing.
- LVS as a gate of its own: netgen (`checks/lvs.tcl`) writes each cell's
  report, `checks/lvsjudge.tcl` judges it, and one failing cell fails the
  stage, named. Every `.subckt` line of a cell (its schematic, its
  extraction; each of ours in the block's and ORFS's LVS; every macro of the
  dist folder's CDL and SPICE) must list the ports in the one order the
  library states (the cell list's, its Verilog module's): netgen pairs pins
  by name and passed a schematic with two ports swapped. A netgen report
  that is missing, empty, cut short or garbled, or holds a line of a form
  netgen does not write for a match, fails. Faults in the list: ports
  swapped (a signal and a supply pair, in a row cell and in a converter),
  one device's W 1.2 % wider and narrower and one L 1.3 % longer and
  shorter than built (the kit's netgen setup allows 1 %), each caught by
  LVS alone, beside controls changed by 0.8 % that pass; the report cut
  and garbled; ports swapped at the block and in the dist CDL.
- One ngspice session (one thread, its own run folder) per cell and corner,
  one make job each; jobs default to the core count (`nproc`).
- The loop takes an evaluation budget (`loop/size.tcl -budget N`),
  deterministic and stated in the record.
- Chain stages may be strapped on met1 (switch `st<i>`): a poly contact over
  every source column joined on met1, and the drains joined on met1 over
  their li1 bar, as the wide hs cells have them; the loop turns it on or
  off. Every row cell re-sized on the R and C extraction.
- Every topology declares its parameters in one table (`<topology>::_params`):
  the checks, the loop's moves and the CDL filler read it.
- Device flavours (nfet_01v8_lvt, nfet_01v8, pfet_01v8, pfet_01v8_hvt,
  pfet_01v8_lvt) are parameters of that table, recorded in the template with
  their Magic type, implant and model limits; the loop moves them; the row's
  lvtn band steps around a standard-Vt nfet; `checks/vt.tcl` (in `make drc`)
  checks every gate's implant in the GDS against its flavour.
- A stage's fingers take their own pitch: a long pfet no longer stretches the
  nfet fingers beside it (`lsdcvs_4` moved by 0.03 um).

Views
- LEF with antenna gate and diffusion areas from the generated geometry;
  Verilog with specify paths; Liberty at fourteen kit-named corners
  (tt_025C_1v80 in CI, thirteen more by `make signoff`), 10 x 9 tables to 1.5 ns and 250 fF per
  drive, max_capacitance from the output transition, one footprint per
  family, complete level-shifter attributes, `revision`.
- Liberty power as a flow adds it up: no input-pin `internal_power` (it held
  the energy a driver delivers into the pin, which OpenSTA already books as
  the net's switching energy: counted twice); each output pin one group per
  supply (`VPWR`, a converter's `VDDL`). The characterisation and its
  re-simulation drive every input with a driven edge (`sim::edge`, the
  shape of our inverter's output, measured by `sim/edgeshape.tcl`) instead
  of a linear ramp: with the ramp `lsdcvs_1` read 3.6 % under a chain driven
  by an inverter. Every Liberty corner regenerated (`make signoff`).
- The chain test (`sim/chain.tcl`, every landing, tt and ss 100 C): one chain
  per cell family, OpenSTA `report_power` with the committed Liberty against
  ngspice on the extraction, each instance within 3 %, the total within 2 %,
  a converter's VDDL and VPWR apart; `reports/power.md`, goals `chain_*`;
  faults `lib_input_power`, `lib_rise_power_halved`, `lib_vddl_to_vpwr`.
- Every figure from Magic's extraction with parasitic R and C.
- `make dist`: the library folder (merged GDS with every LEF macro, CDL with
  numeric widths, SPICE, datasheets, LICENSE, an ORFS platform fragment).

Checks
- The same extraction and the same Liberty on every machine
  (`gen/magicrun.tcl`; a lead-in cycle in the characterisation); the tests
  in as many workers as the machine has cores.
- Function after extraction at every corner, sf/fs and the VDDL/VDDH cross
  cases; the Liberty re-simulated at three points per cell and corner;
  ORFS's gcd with our cells (route DRC, antennas, slew/cap, Magic and KLayout
  DRC and netgen LVS of its final GDS); the routed two-domain block.
- The list of figures not yet met (`reports/goals.tcl`, `SHORTFALLS.md`) and
  the release gate (`make release`).

Measurements
- `make vddl`: every converter and the kit's level shifter from VDDL 1.26 V
  down to 0.4 V at five corners (`reports/vddl.md`).
