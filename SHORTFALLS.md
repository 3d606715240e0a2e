# Figures not yet met

Written by `reports/shortfalls.tcl` (`make shortfalls`) from the goals in `reports/goals.tcl`,
each evaluated on this checkout's measurements under `build/`. One row per goal and cell not met;
`.ci/run` prints this list, and `make release` refuses while it holds a row.

252 rows; 2356 goal checks met.

| goal | figure | cell | goal | measured | command |
|---|---|---|---|---|---|
| ls_rise | DCVS converter rise speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_1 | >= 2.00 | 1.01 | `make sim reports` |
| ls_rise | DCVS converter rise speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_2 | >= 2.00 | 1.21 | `make sim reports` |
| ls_rise | DCVS converter rise speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_4 | >= 2.00 | 1.02 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | >= 2.00 | 1.75 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_2 | >= 2.00 | 1.73 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_4 | >= 2.00 | 1.33 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_1 | >= 2.00 | 0.42 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_2 | >= 2.00 | 0.38 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_4 | >= 2.00 | 0.32 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_1 | >= 2.00 | 1.72 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_2 | >= 2.00 | 1.91 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_4 | >= 2.00 | 1.74 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_1 | >= 2.00 | 0.69 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_2 | >= 2.00 | 0.77 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_4 | >= 2.00 | 0.66 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | <= 0.50 | 0.75 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_2 | <= 0.50 | 0.85 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_4 | <= 0.50 | 0.92 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_1 | <= 0.50 | 0.96 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_2 | <= 0.50 | 1.04 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvslv_4 | <= 0.50 | 1.37 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_1 | <= 0.50 | 0.98 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_2 | <= 0.50 | 1.16 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsnres_4 | <= 0.50 | 1.32 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_1 | <= 0.50 | 0.86 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_2 | <= 0.50 | 1.07 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdiode_4 | <= 0.50 | 1.57 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_1 | <= 0.33 | 0.46 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_2 | <= 0.33 | 0.50 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_4 | <= 0.33 | 0.59 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvslv_1 | <= 0.33 | 0.87 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvslv_2 | <= 0.33 | 0.91 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvslv_4 | <= 0.33 | 1.00 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsnres_1 | <= 0.33 | 0.87 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsnres_2 | <= 0.33 | 1.00 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsnres_4 | <= 0.33 | 1.09 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdiode_1 | <= 0.33 | 1.00 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdiode_2 | <= 0.33 | 1.14 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdiode_4 | <= 0.33 | 1.32 | `make sim reports` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_100C_1v60 | PASS | swing -0.002..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_100C_1v60 | PASS | swing -0.002..0.005 V of 1.60 V: FAIL (5fF: input 1 gives 0.001 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_100C_1v60 | PASS | swing -0.003..0.003 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 fs_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 fs_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) (make signoff) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v80 | PASS | swing -0.005..0.003 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v80 | PASS | swing -0.004..0.002 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v80 | PASS | swing -0.005..0.003 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v80 | PASS | swing -0.004..0.002 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v80 | PASS | swing -0.004..0.002 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v80 | PASS | swing -0.004..0.003 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim (CI corners), make signoff (the rest)` |
| vddl_dcvs_0v8 | a DCVS-family converter converts from VDDL 0.8 V at every sweep corner, worst edge at tt, 10 fF | lsdcvslv_1 | 0.8 V, < 1 ns | lowest VDDL 0.8 V at every corner; 1.341 ns at tt | `make vddl` |
| vddl_any_0v5 | a converter converts from VDDL 0.5 V at every sweep corner, worst edge at tt, 10 fF | lsmirror_1 | 0.5 V, < 10 ns | lowest VDDL 0.5 V at every corner; 10.538 ns at tt | `make vddl` |
| ls_half_kit | best converter's worst-edge delay / the kit lsbuf_1's (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | <= 0.50 | 0.57 | `make sim reports` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsnres_1 | converged | stopped: budget of 120 evaluated points reached at level 0.10, pass 1, before wb4 | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsnres_2 | converged | stopped: budget of 85 evaluated points reached at level 0.20, pass 3, before fp4 | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsnres_4 | converged | stopped: budget of 75 evaluated points reached at level 0.20, pass 3, before nfi | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsdiode_1 | converged | stopped: budget of 115 evaluated points reached at level 0.05, pass 1, before ld3 | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsdiode_2 | converged | stopped: budget of 68 evaluated points reached at level 0.20, pass 2, before wp4 | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsdiode_4 | converged | stopped: budget of 70 evaluated points reached at level 0.10, pass 1, before wp3 | `make size CELL=<cell>` |
| loop_converged | sizing loop ran to its end (no evaluation budget stopped it) | trimsizer__lsmirror_1 | converged | stopped: budget of 100 evaluated points reached at level 0.10, pass 2, before f3 | `make size CELL=<cell>` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 tt_025C_1v80 cell_rise | <= 3 % | 5.2 % at 0.045ns/7.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 tt_025C_1v80 internal_energy | <= 3 % | 4.5 % at 0.045ns/7.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_2 tt_025C_1v80 cell_rise | <= 3 % | 4.8 % at 0.045ns/14.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_2 tt_025C_1v80 internal_energy | <= 3 % | 4.5 % at 0.045ns/14.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_4 tt_025C_1v80 cell_rise | <= 3 % | 5.0 % at 0.045ns/28.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_4 tt_025C_1v80 internal_energy | <= 3 % | 4.0 % at 0.045ns/28.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsmirror_1 tt_025C_1v80 cell_rise | <= 3 % | 8.7 % at 0.045ns/7.0fF | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 tt_100C_1v80 internal_energy | <= 3 % | 3.3 % at 0.700ns/90.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 tt_100C_1v80 internal_energy | <= 3 % | 3.1 % at 0.700ns/180.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 tt_100C_1v80 internal_energy | <= 3 % | 3.0 % at 0.700ns/180.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 tt_100C_1v80 internal_energy | <= 3 % | 3.5 % at 0.045ns/7.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_2 tt_100C_1v80 internal_energy | <= 3 % | 3.2 % at 0.045ns/14.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_n40C_1v95 internal_energy | <= 3 % | 3.2 % at 0.700ns/90.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_n40C_1v95 internal_energy | <= 3 % | 3.1 % at 0.700ns/180.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 ff_n40C_1v95 cell_rise | <= 3 % | 4.4 % at 0.045ns/7.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 ff_n40C_1v95 internal_energy | <= 3 % | 3.7 % at 0.045ns/7.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_2 ff_n40C_1v95 cell_rise | <= 3 % | 4.1 % at 0.045ns/14.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_2 ff_n40C_1v95 internal_energy | <= 3 % | 3.8 % at 0.045ns/14.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_4 ff_n40C_1v95 cell_rise | <= 3 % | 4.2 % at 0.045ns/28.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_4 ff_n40C_1v95 internal_energy | <= 3 % | 3.1 % at 0.045ns/28.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsmirror_1 ff_n40C_1v95 cell_rise | <= 3 % | 5.6 % at 0.045ns/7.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_100C_1v95 internal_energy | <= 3 % | 3.2 % at 0.700ns/90.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_100C_1v95 internal_energy | <= 3 % | 3.1 % at 0.700ns/180.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 ff_100C_1v95 internal_energy | <= 3 % | 3.0 % at 0.700ns/360.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 ff_100C_1v95 internal_energy | <= 3 % | 3.8 % at 0.700ns/180.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 ff_100C_1v95 internal_energy | <= 3 % | 3.7 % at 0.700ns/360.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__lsdiode_1 ff_100C_1v95 internal_energy | <= 3 % | 3.2 % at 0.045ns/7.0fF (make signoff) | `make libcheck (CI corners), make signoff (the rest)` |
| chain_instance | energy per cycle of each instance of a chain (driver -> cell -> 7 fF): OpenSTA report_power with the committed Liberty against ngspice on the extraction | lspass tt_025C_1v80 driver | within 3 % | +203.07 % (OpenSTA 44.29 fJ, simulated 14.61 fJ); trimsizer__lspass_1's input: rise_capacitance 6.1 fF, fall_capacitance 24.3 fF | `make sim reports` |
| chain_instance | energy per cycle of each instance of a chain (driver -> cell -> 7 fF): OpenSTA report_power with the committed Liberty against ngspice on the extraction | lspass tt_025C_1v80 cell | within 3 % | -7.95 % (OpenSTA 111.05 fJ, simulated 120.64 fJ) | `make sim reports` |
| chain_instance | energy per cycle of each instance of a chain (driver -> cell -> 7 fF): OpenSTA report_power with the committed Liberty against ngspice on the extraction | lskeep tt_025C_1v80 driver | within 3 % | +153.26 % (OpenSTA 37.89 fJ, simulated 14.96 fJ); trimsizer__lskeep_1's input: rise_capacitance 6.3 fF, fall_capacitance 20.3 fF | `make sim reports` |
| chain_instance | energy per cycle of each instance of a chain (driver -> cell -> 7 fF): OpenSTA report_power with the committed Liberty against ngspice on the extraction | lsmirror tt_025C_1v80 driver | within 3 % | +61.58 % (OpenSTA 54.23 fJ, simulated 33.56 fJ); trimsizer__lsmirror_1's input: rise_capacitance 17.6 fF, fall_capacitance 30.6 fF | `make sim reports` |
| chain_total | energy per cycle of a chain (driver -> cell -> 7 fF), OpenSTA against ngspice | lspass tt_025C_1v80 total | within 2 % | +14.85 % (OpenSTA 155.34 fJ, simulated 135.25 fJ) | `make sim reports` |
| chain_total | energy per cycle of a chain (driver -> cell -> 7 fF), OpenSTA against ngspice | lskeep tt_025C_1v80 total | within 2 % | +16.69 % (OpenSTA 139.80 fJ, simulated 119.80 fJ) | `make sim reports` |
| chain_total | energy per cycle of a chain (driver -> cell -> 7 fF), OpenSTA against ngspice | lsmirror tt_025C_1v80 total | within 2 % | +16.16 % (OpenSTA 149.25 fJ, simulated 128.48 fJ) | `make sim reports` |
| chain_supply | a converter's energy per cycle from VPWR and from VDDL in a chain, OpenSTA against ngspice, over the converter's energy | lspass tt_025C_1v80 VPWR | within 3 % | -7.94 % (OpenSTA 111.05 fJ, simulated 120.63 fJ) | `make sim reports` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 tt | PASS | FAIL: X 1.8 V with A low, 1.8 V with A high | `make signoff` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_1 ss | PASS | FAIL: X 1.8 V with A low, 1.8 V with A high | `make signoff` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 ss | PASS | FAIL: X 1.8 V with A low, 1.8 V with A high | `make signoff` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_4 ss | PASS | FAIL: X 1.8 V with A low, 1.8 V with A high | `make signoff` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@5fF@50ps | <= 0.90, area <= 1.00 | 1.28; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@5fF@50ps | <= 0.90, area <= 1.00 | 1.23; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@5fF@50ps | <= 0.90, area <= 1.00 | 1.16; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@5fF@50ps | <= 0.90, area <= 1.00 | 1.07; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@5fF@50ps | <= 0.90, area <= 1.00 | 1.10; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@5fF@50ps | <= 0.90, area <= 1.00 | 1.03; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@5fF@50ps | <= 0.90, area <= 1.00 | 0.94; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@5fF@50ps | <= 0.90, area <= 1.00 | 1.23; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@5fF@50ps | <= 0.90, area <= 1.00 | 1.16; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@5fF@50ps | <= 0.90, area <= 1.00 | 0.96; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@5fF@50ps | <= 0.90, area <= 1.00 | 1.01 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@5fF@50ps | <= 0.90, area <= 1.00 | 1.07 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@5fF@50ps | <= 0.90, area <= 1.00 | 1.06 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@5fF@50ps | <= 0.90, area <= 1.00 | 1.04 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@5fF@50ps | <= 0.90, area <= 1.00 | 1.13; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@5fF@50ps | <= 0.90, area <= 1.00 | 1.09; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@10fF@50ps | <= 0.90, area <= 1.00 | 1.26; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@10fF@50ps | <= 0.90, area <= 1.00 | 1.16; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@10fF@50ps | <= 0.90, area <= 1.00 | 1.10; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@10fF@50ps | <= 0.90, area <= 1.00 | 1.05; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@10fF@50ps | <= 0.90, area <= 1.00 | 1.10; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@10fF@50ps | <= 0.90, area <= 1.00 | 1.10; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@10fF@50ps | <= 0.90, area <= 1.00 | 0.92; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@10fF@50ps | <= 0.90, area <= 1.00 | 1.21; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@10fF@50ps | <= 0.90, area <= 1.00 | 1.16; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@10fF@50ps | <= 0.90, area <= 1.00 | 0.97; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@10fF@50ps | <= 0.90, area <= 1.00 | 0.98 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@10fF@50ps | <= 0.90, area <= 1.00 | 1.04 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@10fF@50ps | <= 0.90, area <= 1.00 | 1.04 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@10fF@50ps | <= 0.90, area <= 1.00 | 1.03 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@10fF@50ps | <= 0.90, area <= 1.00 | 1.07; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@10fF@50ps | <= 0.90, area <= 1.00 | 1.07; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@10fF@70ps | <= 0.90, area <= 1.00 | 1.24; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@10fF@70ps | <= 0.90, area <= 1.00 | 1.15; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@10fF@70ps | <= 0.90, area <= 1.00 | 1.10; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@10fF@70ps | <= 0.90, area <= 1.00 | 1.05; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@10fF@70ps | <= 0.90, area <= 1.00 | 1.09; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@10fF@70ps | <= 0.90, area <= 1.00 | 1.07; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@10fF@70ps | <= 0.90, area <= 1.00 | 0.93; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@10fF@70ps | <= 0.90, area <= 1.00 | 1.20; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@10fF@70ps | <= 0.90, area <= 1.00 | 1.14; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@10fF@70ps | <= 0.90, area <= 1.00 | 0.97; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@10fF@70ps | <= 0.90, area <= 1.00 | 0.97 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@10fF@70ps | <= 0.90, area <= 1.00 | 1.04 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@10fF@70ps | <= 0.90, area <= 1.00 | 1.03 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@10fF@70ps | <= 0.90, area <= 1.00 | 1.02 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@10fF@70ps | <= 0.90, area <= 1.00 | 1.09; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@10fF@70ps | <= 0.90, area <= 1.00 | 1.07; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@FO4@70ps | <= 0.90, area <= 1.00 | 1.25; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@FO4@70ps | <= 0.90, area <= 1.00 | 1.18; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@FO4@70ps | <= 0.90, area <= 1.00 | 1.08; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@FO4@70ps | <= 0.90, area <= 1.00 | 1.12; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@FO4@70ps | <= 0.90, area <= 1.00 | 1.13; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@FO4@70ps | <= 0.90, area <= 1.00 | 1.07; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@FO4@70ps | <= 0.90, area <= 1.00 | 0.93; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@FO4@70ps | <= 0.90, area <= 1.00 | 1.16; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@FO4@70ps | <= 0.90, area <= 1.00 | 1.08; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@FO4@70ps | <= 0.90, area <= 1.00 | 1.00; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@FO4@70ps | <= 0.90, area <= 1.00 | 0.98 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@FO4@70ps | <= 0.90, area <= 1.00 | 1.03 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@FO4@70ps | <= 0.90, area <= 1.00 | 1.02 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@FO4@70ps | <= 0.90, area <= 1.00 | 1.02 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@FO4@70ps | <= 0.90, area <= 1.00 | 1.00; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@FO4@70ps | <= 0.90, area <= 1.00 | 1.04; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@FO16@70ps | <= 0.90, area <= 1.00 | 1.31; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@FO16@70ps | <= 0.90, area <= 1.00 | 1.24; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@FO16@70ps | <= 0.90, area <= 1.00 | 1.09; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@FO16@70ps | <= 0.90, area <= 1.00 | 1.18; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@FO16@70ps | <= 0.90, area <= 1.00 | 1.18; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@FO16@70ps | <= 0.90, area <= 1.00 | 1.18; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@FO16@70ps | <= 0.90, area <= 1.00 | 1.09; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@FO16@70ps | <= 0.90, area <= 1.00 | 0.97; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@FO16@70ps | <= 0.90, area <= 1.00 | 0.95; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@FO16@70ps | <= 0.90, area <= 1.00 | 1.07; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@FO16@70ps | <= 0.90, area <= 1.00 | 1.03 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@FO16@70ps | <= 0.90, area <= 1.00 | 1.04 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@FO16@70ps | <= 0.90, area <= 1.00 | 1.05 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@FO16@70ps | <= 0.90, area <= 1.00 | 1.04 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@FO16@70ps | <= 0.90, area <= 1.00 | 0.98; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@FO16@70ps | <= 0.90, area <= 1.00 | 1.06; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@10fF@300ps | <= 0.90, area <= 1.00 | 1.22; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@10fF@300ps | <= 0.90, area <= 1.00 | 1.17; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@10fF@300ps | <= 0.90, area <= 1.00 | 1.08; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@10fF@300ps | <= 0.90, area <= 1.00 | 1.05; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@10fF@300ps | <= 0.90, area <= 1.00 | 1.05; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@10fF@300ps | <= 0.90, area <= 1.00 | 1.04; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@10fF@300ps | <= 0.90, area <= 1.00 | 0.95; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@10fF@300ps | <= 0.90, area <= 1.00 | 1.22; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@10fF@300ps | <= 0.90, area <= 1.00 | 1.11; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@10fF@300ps | <= 0.90, area <= 1.00 | 0.94; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@10fF@300ps | <= 0.90, area <= 1.00 | 1.01 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@10fF@300ps | <= 0.90, area <= 1.00 | 1.04 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@10fF@300ps | <= 0.90, area <= 1.00 | 1.02 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@10fF@300ps | <= 0.90, area <= 1.00 | 1.01 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@10fF@300ps | <= 0.90, area <= 1.00 | 1.09; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@10fF@300ps | <= 0.90, area <= 1.00 | 1.06; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@FO4@300ps | <= 0.90, area <= 1.00 | 1.21; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@FO4@300ps | <= 0.90, area <= 1.00 | 1.15; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@FO4@300ps | <= 0.90, area <= 1.00 | 1.06; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@FO4@300ps | <= 0.90, area <= 1.00 | 1.08; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@FO4@300ps | <= 0.90, area <= 1.00 | 1.06; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@FO4@300ps | <= 0.90, area <= 1.00 | 1.04; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@FO4@300ps | <= 0.90, area <= 1.00 | 0.95; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@FO4@300ps | <= 0.90, area <= 1.00 | 1.18; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@FO4@300ps | <= 0.90, area <= 1.00 | 1.07; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@FO4@300ps | <= 0.90, area <= 1.00 | 0.97; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@FO4@300ps | <= 0.90, area <= 1.00 | 1.01 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@FO4@300ps | <= 0.90, area <= 1.00 | 1.04 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@FO4@300ps | <= 0.90, area <= 1.00 | 1.01 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@FO4@300ps | <= 0.90, area <= 1.00 | 1.00 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@FO4@300ps | <= 0.90, area <= 1.00 | 1.04; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@FO4@300ps | <= 0.90, area <= 1.00 | 1.06; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_1@FO16@300ps | <= 0.90, area <= 1.00 | 1.23; input capacitance 2.950 fF at its bound 2.950 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_2@FO16@300ps | <= 0.90, area <= 1.00 | 1.17; area bound 3 sites reached, input capacitance 5.408 fF at its bound 5.410 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_4@FO16@300ps | <= 0.90, area <= 1.00 | 1.06; area bound 5 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_8@FO16@300ps | <= 0.90, area <= 1.00 | 1.13; area bound 9 sites reached, input capacitance 22.444 fF at its bound 22.559 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__inv_16@FO16@300ps | <= 0.90, area <= 1.00 | 1.12; input capacitance 44.750 fF at its bound 44.980 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_1@FO16@300ps | <= 0.90, area <= 1.00 | 1.12; area bound 4 sites reached, input capacitance 2.527 fF at its bound 2.530 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_2@FO16@300ps | <= 0.90, area <= 1.00 | 1.00; area bound 5 sites reached, input capacitance 2.727 fF at its bound 2.730 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_4@FO16@300ps | <= 0.90, area <= 1.00 | 1.14; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_8@FO16@300ps | <= 0.90, area <= 1.00 | 1.03; area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__buf_16@FO16@300ps | <= 0.90, area <= 1.00 | 1.02; area bound 22 sites reached, input capacitance 16.243 fF at its bound 16.250 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_2@FO16@300ps | <= 0.90, area <= 1.00 | 0.97 (area 1.25); area bound 5 sites reached, input capacitance 2.379 fF at its bound 2.380 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_4@FO16@300ps | <= 0.90, area <= 1.00 | 0.99 (area 1.17); area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_8@FO16@300ps | <= 0.90, area <= 1.00 | 0.97 (area 1.09); area bound 12 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkbuf_16@FO16@300ps | <= 0.90, area <= 1.00 | 0.99 (area 1.05); area bound 21 sites reached, input capacitance 9.565 fF at its bound 9.639 fF | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_4@FO16@300ps | <= 0.90, area <= 1.00 | 0.98; area bound 7 sites reached | `make sim reports` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | trimsizer__clkinv_8@FO16@300ps | <= 0.90, area <= 1.00 | 1.05; input capacitance 24.383 fF at its bound 24.540 fF | `make sim reports` |
