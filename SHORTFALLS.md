# Figures not yet met

Written by `reports/shortfalls.tcl` (`make shortfalls`) from the goals in `reports/goals.tcl`,
each evaluated on this checkout's measurements under `build/`. One row per goal and cell not met;
`.ci/run` prints this list, and `make release` refuses while it holds a row.

45 rows; 349 goal checks met.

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
