# CI time (issue 12)

Measured with `/usr/bin/time -v taskset -c 0,1 bash .ci/run` on a fresh clone of main
(commit f22f7b0) with ../shared beside it, CI=true, 2026-12-16.

| cores | wall clock | pytest | result | notes |
|---|---|---|---|---|
| 2 (`taskset -c 0,1`) | 54 min 02 s | 53 min 21 s | 381 passed, 1 xfailed; 20 of 20 planted faults caught | venv install included; 125 % CPU on average (user 3889 s, sys 173 s); cores 2-7 busy with sign-off runs during the measurement |
| 8 (whole machine) | 28 min 40 s (1720 s) | 27 min 38 s | 378 passed, 3 failed (since fixed in f22f7b0: two stale area guards and a device count), 1 xfailed | the CI record's own run of commit 0d24122 on this machine, the same test set but for those three |

The xfail is sky130/wilson, which reports/summary.json lists as NOT signed off (duty 16.9 % at
fs/-40 C/low supplies after extraction): test_ci_benches marks it xfail with its failing rows, so
CI stays honest about it without hiding the other blocks' checks.

Where the time goes: the layout + DRC + LVS + extraction fixtures of both kits (every block, its
enable variant and every planted fault, run in the runner's own pool) and the CI-corner bench runs
of 12 blocks with 40-run Monte Carlo; the run is limited by the steps that run one tool at a time
(KLayout's deep LVS, Magic extraction), hence 125 % of 2 cores.
