# ORFS gcd on sky130hs: trimsizer against the kit

ORFS's own `designs/sky130hs/gcd` run by ORFS's Makefile (`make orfs`),
its config included unchanged by `orfs/gcd/config.mk` with the dist folder's
platform fragment (`trimsizer-0.1.0/orfs/config.mk`): our LEF, tt Liberty
and GDS added, the kit's inverters and buffers in DONT_USE_CELLS, so
synthesis, repair, CTS and the router use our cells.  Kit only: the same
design with ORFS's config alone (`make orfs-baseline`, reports/orfs_baseline.tcl).
Clock period 1.4 ns (ORFS's constraint.sdc).  Figures are ORFS's 6_report (tt, 25 C, 1.80 V).

| figure | kit only | with trimsizer | ratio |
|---|---:|---:|---:|
| standard-cell area (um2) | 5351.4 | 5703.1 | 1.066 |
| worst setup slack (ns) | -1.044 | -0.926 | 0.887 |
| total negative slack (ns) | -36.54 | -33.98 | 0.930 |
| total power (mW) | 6.424 | 6.523 | 1.015 |
| standard-cell instances | 544 | 537 | 0.987 |

## Checks on the run with trimsizer

| check | measured | required |
|---|---:|---|
| detailed-route DRC violations | 0 | `x == 0` |
| antenna violations left after repair | 0 | `x == 0` |
| max slew / max capacitance violations on our cells' outputs | 0 | `x == 0` |
| our cells in the final netlist | 116 | `x > 0` |
| kit inverters and buffers in the final netlist (DONT_USE) | 0 | `x == 0` |
| Magic drc(full) errors on the final GDS | 0 | `x == 0` |
| kit KLayout deck violations on the final GDS | 0 | `x == 0` |
| KLayout rules that ran (fewer: the deck checked nothing) | 241 | `x >= 50` |
| netgen LVS of the final GDS against the netlist | PASS | `x eq "PASS"` |
| our cells checked against their CDL in LVS | 8 | `x > 0` |
| routing and device layers missing from the final GDS | none | `x eq "none"` |

Magic `drc(full)` ran on a flattened copy of ORFS's own `6_final.gds` (its
KLayout merge). ORFS's sky130hs KLayout tech file maps no LEF/DEF layer
with KLayout 0.30 (the routing lands on GDS 1/0 to 12/0, which no deck
reads): the run gives ORFS the same tech file with the PDK's
`sky130A.map` added (KLAYOUT_TECH_FILE on the make command line, since the
platform sets it with `=`). The kit KLayout deck ran with the
Makefile's KLFLAGS. LVS (netgen): Magic's extraction of `6_final.gds`
against the final netlist with power pins; our cells against their CDL
(widths from sizing/), sky130hs cells against Magic's extraction of their
own GDS (the platform ships no CDL: connectivity only).

## Our cells in the final netlist

| cell | instances |
|---|---:|
| `trimsizer__buf_1` | 66 |
| `trimsizer__buf_2` | 5 |
| `trimsizer__buf_8` | 3 |
| `trimsizer__clkbuf_4` | 5 |
| `trimsizer__clkbuf_16` | 1 |
| `trimsizer__inv_1` | 33 |
| `trimsizer__inv_2` | 1 |
| `trimsizer__inv_4` | 2 |

Antenna: our LEF gives 0 of our 51
input pins no ANTENNAGATEAREA; the antenna checker and repair do not see
a gate there.
