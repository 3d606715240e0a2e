# Figures not yet met

Written by `reports/shortfalls.tcl` (`make shortfalls`) from the goals in `reports/goals.tcl`,
each evaluated on this checkout's measurements under `build/`. One row per goal and cell not met;
`.ci/run` prints this list, and `make release` refuses while it holds a row.

105 rows; 1524 goal checks met.

| goal | figure | cell | goal | measured | command |
|---|---|---|---|---|---|
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | >= 2.00 | 1.83 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_2 | >= 2.00 | 1.82 | `make sim reports` |
| ls_fall | DCVS converter fall speed-up over the kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_4 | >= 2.00 | 1.41 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | <= 0.50 | 0.72 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_2 | <= 0.50 | 0.83 | `make sim reports` |
| ls_energy | DCVS converter energy per cycle / kit lsbuf_1 (extracted), tt, 10 fF | trimsizer__lsdcvs_4 | <= 0.50 | 0.88 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_1 | <= 0.33 | 0.46 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_2 | <= 0.33 | 0.50 | `make sim reports` |
| ls_area | DCVS converter area / kit lsbuf_1 | trimsizer__lsdcvs_4 | <= 0.33 | 0.59 | `make sim reports` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_100C_1v60 | PASS | swing -0.002..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_100C_1v60 | PASS | swing -0.002..0.005 V of 1.60 V: FAIL (5fF: input 1 gives 0.001 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_100C_1v60 | PASS | swing -0.003..0.003 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_100C_1v60 | PASS | swing -0.003..0.004 V of 1.60 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v60 | PASS | swing -0.003..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v60 | PASS | swing -0.002..0.001 V of 1.60 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 fs_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 fs_n40C_1v80 | PASS | swing -0.003..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 fs_n40C_1v80 | PASS | swing -0.002..0.001 V of 1.80 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 ss_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_1 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_2 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lspass_4 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_1 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives 0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_2 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| corner_function | function and full swing after extraction, at every corner of char/corners.tcl, 10 fF | trimsizer__lskeep_4 fs_n40C_1v98_1v13 | PASS | swing -0.002..0.001 V of 1.98 V: FAIL (5fF: input 1 gives -0.000 V, model says 1) | `make sim` |
| vddl_dcvs_0v8 | a DCVS-family converter converts from VDDL 0.8 V at every sweep corner, worst edge at tt, 10 fF | lsdcvs_1 | 0.8 V, < 1 ns | lowest VDDL 1.1 V at every corner; not at 0.8 V | `make vddl` |
| vddl_any_0v5 | a converter converts from VDDL 0.5 V at every sweep corner, worst edge at tt, 10 fF | lsdcvs_1 | 0.5 V, < 10 ns | lowest VDDL 1.1 V at every corner; not at 0.5 V | `make vddl` |
| ls_half_kit | best converter's worst-edge delay / the kit lsbuf_1's (extracted), tt, 10 fF | trimsizer__lsdcvs_1 | <= 0.50 | 0.55 | `make sim reports` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 tt_025C_1v80 internal_energy | <= 3 % | 3.0 % at 0.700ns/45.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 tt_025C_1v80 fall_transition | <= 3 % | 3.0 % at 0.045ns/14.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 tt_025C_1v80 internal_energy | <= 3 % | 3.5 % at 0.700ns/90.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 tt_025C_1v80 internal_energy | <= 3 % | 3.5 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 tt_025C_1v80 fall_transition | <= 3 % | 3.1 % at 0.045ns/56.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 tt_025C_1v80 internal_energy | <= 3 % | 3.6 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 tt_025C_1v80 fall_transition | <= 3 % | 3.1 % at 0.045ns/112.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 tt_025C_1v80 internal_energy | <= 3 % | 3.6 % at 0.700ns/720.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 tt_025C_1v80 internal_energy | <= 3 % | 3.5 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 tt_025C_1v80 internal_energy | <= 3 % | 3.5 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 tt_100C_1v80 fall_transition | <= 3 % | 3.0 % at 0.045ns/7.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 tt_100C_1v80 internal_energy | <= 3 % | 3.7 % at 0.700ns/45.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 tt_100C_1v80 fall_transition | <= 3 % | 3.4 % at 0.045ns/14.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 tt_100C_1v80 internal_energy | <= 3 % | 4.1 % at 0.700ns/90.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 tt_100C_1v80 fall_transition | <= 3 % | 3.2 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 tt_100C_1v80 internal_energy | <= 3 % | 4.2 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 tt_100C_1v80 fall_transition | <= 3 % | 3.0 % at 0.045ns/56.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 tt_100C_1v80 internal_energy | <= 3 % | 4.3 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 tt_100C_1v80 fall_transition | <= 3 % | 3.0 % at 0.045ns/112.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 tt_100C_1v80 internal_energy | <= 3 % | 4.3 % at 0.700ns/720.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 tt_100C_1v80 rise_transition | <= 3 % | 3.0 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 tt_100C_1v80 internal_energy | <= 3 % | 4.1 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 tt_100C_1v80 internal_energy | <= 3 % | 4.3 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 ff_n40C_1v95 cell_fall | <= 3 % | 3.9 % at 0.045ns/7.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 ff_n40C_1v95 internal_energy | <= 3 % | 4.1 % at 0.700ns/45.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_n40C_1v95 cell_fall | <= 3 % | 4.2 % at 0.045ns/14.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_n40C_1v95 internal_energy | <= 3 % | 4.4 % at 0.700ns/90.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_n40C_1v95 cell_fall | <= 3 % | 4.1 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_n40C_1v95 internal_energy | <= 3 % | 4.4 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 ff_n40C_1v95 cell_fall | <= 3 % | 3.7 % at 0.045ns/56.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 ff_n40C_1v95 internal_energy | <= 3 % | 4.4 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 ff_n40C_1v95 cell_fall | <= 3 % | 3.7 % at 0.045ns/112.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 ff_n40C_1v95 internal_energy | <= 3 % | 4.4 % at 0.700ns/720.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 ff_n40C_1v95 internal_energy | <= 3 % | 3.9 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 ff_n40C_1v95 fall_transition | <= 3 % | 3.5 % at 0.045ns/56.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 ff_n40C_1v95 internal_energy | <= 3 % | 4.0 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 ff_100C_1v95 cell_fall | <= 3 % | 3.1 % at 0.045ns/7.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 ff_100C_1v95 internal_energy | <= 3 % | 3.4 % at 0.700ns/45.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_100C_1v95 cell_fall | <= 3 % | 3.3 % at 0.045ns/14.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_100C_1v95 internal_energy | <= 3 % | 3.8 % at 0.180ns/60.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_100C_1v95 cell_fall | <= 3 % | 3.2 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_100C_1v95 internal_energy | <= 3 % | 3.8 % at 0.180ns/120.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 ff_100C_1v95 internal_energy | <= 3 % | 3.9 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 ff_100C_1v95 internal_energy | <= 3 % | 3.9 % at 0.700ns/720.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 ff_100C_1v95 fall_transition | <= 3 % | 3.0 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_4 ff_100C_1v95 internal_energy | <= 3 % | 4.0 % at 0.700ns/180.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__clkinv_8 ff_100C_1v95 internal_energy | <= 3 % | 4.2 % at 0.700ns/360.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_1 ff_n40C_1v39 fall_transition | <= 3 % | 3.2 % at 0.045ns/7.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_2 ff_n40C_1v39 fall_transition | <= 3 % | 3.3 % at 0.045ns/14.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_4 ff_n40C_1v39 fall_transition | <= 3 % | 3.6 % at 0.045ns/28.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_8 ff_n40C_1v39 fall_transition | <= 3 % | 3.3 % at 0.045ns/56.0fF | `make libcheck` |
| lib_accuracy | Liberty table against the bench's re-simulation off the index, worst point per cell, corner and arc | trimsizer__inv_16 ff_n40C_1v39 fall_transition | <= 3 % | 3.3 % at 0.045ns/112.0fF | `make libcheck` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 tt | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_1 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_4 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| row_vs_hs | row cell worst-edge delay / sky130hs peer's (Liberty), tt, at 5 and 10 fF (50 ps), and 10 fF, FO4, FO16 at 70 and 300 ps, at equal or smaller area | - | <= 0.90, area <= 1.00 | not measured: /work/main/build/sim/s70/rowcells.tt.tcl missing | `make sim reports` |
