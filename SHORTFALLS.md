# Figures not yet met

Written by `reports/shortfalls.tcl` (`make shortfalls`) from the goals in `reports/goals.tcl`,
each evaluated on this checkout's measurements under `build/`. One row per goal and cell not met;
`.ci/run` prints this list, and `make release` refuses while it holds a row.

19 rows; 416 goal checks met.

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
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lspass_1 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lspass_2 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lspass_4 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lskeep_1 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lskeep_2 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_ss_m40 | converter function and full swing at ss, -40 C, from VDDL 1.26 V | trimsizer__lskeep_4 | PASS | REPORT 5fF: input 1 gives -0.000 V, model says 1 | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 tt | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_1 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_2 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
| ls_drive | converter switches (full swing) with its input driven by trimsizer__inv_1 at 1.26 V, tt and ss | trimsizer__lspass_4 ss | PASS | FAIL: X 1.80 V with A low, 1.80 V with A high | `make sim` |
