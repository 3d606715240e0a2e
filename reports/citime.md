# CI time

Written by `reports/citime.tcl` from the output of `.ci/run` on a clean clone with an empty HOME
(`HOME=$(mktemp -d) CI=true taskset -c <cores> bash .ci/run`), one column per run. The quick
stages of the flow run one by one, the long ones in one `make -k` (they overlap): each row is the
time the stage ended, from the start of the flow; the tests run after it. The goal `ci_time` reads
the first column: the request's limit is 60 minutes on two cores, this project's 40 (a third kept
for the cells still to come).

| | 2 cores (taskset -c 0,1) | 8 cores (all) |
|---|---|---|
| commit | c967688fd356 | 1b55e56accfd |
| started | 2026-12-17 16:12 UTC | 2026-12-17 15:55 UTC |
| parallel jobs (nproc) | 2 (2) | 8 (8) |
| platform ended at | 4.0 s | 3.0 s |
| cells ended at | 8.0 s | 6.0 s |
| drc ended at | 28.0 s | 23.0 s |
| lvs ended at | 29.0 s | 24.0 s |
| xor ended at | 41.0 s | 36.0 s |
| sim ended at | 1874.9 s (failed) | 564.0 s |
| views ended at | 1864.0 s | 475.0 s |
| block ended at | 1407.0 s | 410.0 s |
| dist ended at | 1407.0 s | 472.0 s |
| orfs ended at | 1815.0 s | 709.0 s |
| reports ended at | 1874.9 s (failed) | 564.0 s |
| flow | 1874.9 s (31.2 min) | 708.5 s (11.8 min) |
| tests | 247.0 s (4.1 min) | 206.1 s (3.4 min) |
| total | 2121.8 s (35.4 min) | 914.6 s (15.2 min) |
| .ci/run wall time | 2140 s (35.7 min) | 933 s (15.6 min) |
| test results | 105 passed, 2 failed | 104 passed, 1 failed |
