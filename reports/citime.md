# CI time

Written by `reports/citime.tcl` from the output of `.ci/run` on a clean clone with an empty HOME
(`HOME=$(mktemp -d) CI=true taskset -c <cores> bash .ci/run`), one column per run. The quick
stages of the flow run one by one, the long ones in one `make -k` (they overlap): each row is the
time the stage ended, from the start of the flow; the tests run after it. The goal `ci_time` reads
the first column: the request's limit is 60 minutes on two cores, this project's 40 (a third kept
for the cells still to come).

| | 2 cores (taskset -c 0,1) | 8 cores (all) | 2 cores (taskset -c 0,1), earlier |
|---|---|---|---|
| commit | 16a5b6518df0 | 7a1091bdec39 | 34a36af26b88 |
| started | 2026-12-17 20:08 UTC | 2026-12-17 19:46 UTC | 2026-12-17 17:44 UTC |
| parallel jobs (nproc) | 2 (2) | 8 (8) | 2 (2) |
| platform ended at | 4.0 s | 4.0 s | 2.0 s |
| cells ended at | 6.0 s | 7.0 s | 5.0 s |
| drc ended at | 22.0 s | 24.0 s | 18.0 s |
| lvs ended at | 23.0 s | 25.0 s | 19.0 s |
| xor ended at | 30.0 s | 34.0 s | 27.0 s |
| sim ended at | 1480.0 s | 530.0 s | 1409.0 s |
| views ended at | 1479.0 s | 424.0 s | 1389.0 s |
| block ended at | 1149.0 s | 358.0 s | 1066.0 s |
| dist ended at | 1386.0 s | 421.0 s | 1066.0 s |
| orfs ended at | 1644.0 s | 664.0 s | 1365.0 s |
| reports ended at | 1507.0 s | 530.0 s | 1435.0 s |
| flow | 1643.4 s (27.4 min) | 664.1 s (11.1 min) | 1435.1 s (23.9 min) |
| tests | 258.3 s (4.3 min) | 195.5 s (3.3 min) | 183.2 s (3.1 min) |
| total | 1901.7 s (31.7 min) | 859.6 s (14.3 min) | 1618.3 s (27.0 min) |
| .ci/run wall time | 1921 s (32.0 min) | 880 s (14.7 min) | 1640 s (27.3 min) |
| test results | 107 passed, 0 failed | 105 passed, 0 failed | 105 passed, 0 failed |
