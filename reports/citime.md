# CI time

Written by `reports/citime.tcl` from the output of `.ci/run` on a clean clone with an empty HOME
(`HOME=$(mktemp -d) CI=true taskset -c <cores> bash .ci/run`), one column per run. The quick
stages of the flow run one by one, the long ones in one `make -k` (they overlap): each row is the
time the stage ended, from the start of the flow; the tests run after it. The goal `ci_time` reads
the first column: the request's limit is 60 minutes on two cores, this project's 40 (a third kept
for the cells still to come).

| | 2 cores (taskset -c 0,1) | 8 cores (all) |
|---|---|---|
| commit | 34a36af26b88 | 7a1091bdec39 |
| started | 2026-12-17 17:44 UTC | 2026-12-17 19:46 UTC |
| parallel jobs (nproc) | 2 (2) | 8 (8) |
| platform ended at | 2.0 s | 4.0 s |
| cells ended at | 5.0 s | 7.0 s |
| drc ended at | 18.0 s | 24.0 s |
| lvs ended at | 19.0 s | 25.0 s |
| xor ended at | 27.0 s | 34.0 s |
| sim ended at | 1409.0 s | 530.0 s |
| views ended at | 1389.0 s | 424.0 s |
| block ended at | 1066.0 s | 358.0 s |
| dist ended at | 1066.0 s | 421.0 s |
| orfs ended at | 1365.0 s | 664.0 s |
| reports ended at | 1435.0 s | 530.0 s |
| flow | 1435.1 s (23.9 min) | 664.1 s (11.1 min) |
| tests | 183.2 s (3.1 min) | 195.5 s (3.3 min) |
| total | 1618.3 s (27.0 min) | 859.6 s (14.3 min) |
| .ci/run wall time | 1640 s (27.3 min) | 880 s (14.7 min) |
| test results | 105 passed, 0 failed | 105 passed, 0 failed |
