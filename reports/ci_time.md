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
| a5bc891 | 8 | 11 min 07 s | 10 min 38 s | 408 passed, **2 failed**: the SKY130 bank on the new 339.0 um^2 winner (ratio 1.103 against the test's 1.10 guard; channel 0's VSS marker over the IN3 metal4 bus line); fixed in 7626742 | none |
| 7626742 | 8 | 11 min 34 s | 10 min 53 s | 408 passed, **2 failed**: the SG13G2 kit DRC (sg13g2_maximal, threaded deep mode) segfaulted, signal 11, on two banks, attempt and retry; the retry runs single-threaded since c05bf02 | none |
| c05bf02 | 8 | 9 min 55 s | 9 min 30 s | 410 passed; 20 of 20 planted faults caught | none |
| c05bf02 | 2 (`taskset -c 0,1`) | **17 min 05 s** | 16 min 37 s | 410 passed; 20 of 20 planted faults caught; 171 % CPU (user 1690 s, sys 64 s) | none on cores 0-1 (a short 5 V stress experiment on cores 2-7) |
| a1202a2 | 8 | **9 min 59 s** | 9 min 33 s | 410 passed; 20 of 20 planted faults caught | none |

The stall: the deck logged "deep mode is enabled" and then nothing for 30 min at 240 % CPU, on a
bank GDS that it checks in 43 s alone and in 250 s with six copies at once on 8 cores (measured
afterwards; no stall in those seven runs). Since 74aaa18 a kit DRC attempt that passes 900 s is
ended with its process tree and run once more (`zapshift/layout/sg13g2_klayout.py`, test
`test_stalled_kit_drc_is_ended_and_run_once_more`); a second stall stops with one message. The
worst case a stall now adds is about 15 min.

Why CI got faster (from 11.5 to 10 min on 8 cores, 25.6 to 17.1 min on 2): the CI-corner check of
each winner runs its schematic view without Monte Carlo since ddcfbfe (the extracted view keeps its
40 runs), and the new winners' blocks are smaller.

The xfail of the earlier runs was sky130/wilson, listed as not signed off then (duty 16.9 % at
fs/-40 C/low after extraction); its re-sized record (55cfc96) signs off and holds every row in CI.

Where the time goes: the layout + DRC + LVS + extraction fixtures of both kits (every block, its
enable variant, the banks and every planted fault, in the runners' own pools) and the CI-corner
bench runs of every block with 40-run Monte Carlo; the steps that run one tool at a time (KLayout's
deep LVS, Magic extraction) keep a 2-core run near 125 % CPU.
