# CI time (issue 12)

`bash .ci/run` on a fresh clone of main with ../shared beside it, CI=true, timed with `/usr/bin/time -v`
(2-core runs under `taskset -c 0,1`), this machine (8 cores, 24 GiB), 2026-12-16.

| commit | cores | wall clock | pytest | result | other load on the machine |
|---|---|---|---|---|---|
| f22f7b0 | 2 (`taskset -c 0,1`) | 54 min 02 s | 53 min 21 s | 381 passed, 1 xfailed; 20 of 20 planted faults caught | cores 2-7 busy with sign-off runs |
| 5d6a2e2 | 8 | 52 min 13 s | 51 min 45 s | 399 passed, 1 xfailed, **4 errors**: the SG13G2 bank fixture's kit DRC (sg13g2_maximal deck, 8 threads) stalled for the full 1800 s limit | load average 12-16 (sign-offs and searches beside it) |
| 5fcef00 | 8 | 21 min 51 s | 21 min 04 s | 406 passed; 20 of 20 planted faults caught | load average 7-10 (sign-offs beside it) |
| 796e485 | 2 (`taskset -c 0,1`) | **25 min 37 s** | 24 min 53 s | 406 passed; 20 of 20 planted faults caught; 172 % CPU (user 2551 s, sys 95 s) | load average 3-6 on the other cores (a sign-off, views runs) |
| 7f28b1c | 8 | **11 min 59 s** | 11 min 27 s | 407 passed; 20 of 20 planted faults caught | none (the machine otherwise idle) |
| c56d2ee | 8 | **11 min 27 s** | 10 min 49 s | 409 passed; 20 of 20 planted faults caught | none (the machine otherwise idle) |

The stall: the deck logged "deep mode is enabled" and then nothing for 30 min at 240 % CPU, on a
bank GDS that it checks in 43 s alone and in 250 s with six copies at once on 8 cores (measured
afterwards; no stall in those seven runs). Since 74aaa18 a kit DRC attempt that passes 900 s is
ended with its process tree and run once more (`zapshift/layout/sg13g2_klayout.py`, test
`test_stalled_kit_drc_is_ended_and_run_once_more`); a second stall stops with one message. The
worst case a stall now adds is about 15 min.

The xfail of the earlier runs was sky130/wilson, listed as not signed off then (duty 16.9 % at
fs/-40 C/low after extraction); its re-sized record (55cfc96) signs off and holds every row in CI.

Where the time goes: the layout + DRC + LVS + extraction fixtures of both kits (every block, its
enable variant, the banks and every planted fault, in the runners' own pools) and the CI-corner
bench runs of every block with 40-run Monte Carlo; the steps that run one tool at a time (KLayout's
deep LVS, Magic extraction) keep a 2-core run near 125 % CPU.
