# Optimiser benchmark

Written by `python -m zapshift optimise --benchmark --kit sg13g2 --topology cross_coupled`: 12 trials of a fresh study (same seed; staged evaluation on the extracted block), machine with 8 usable cores; 2026-12-16, load average 9.0 at the start and 14.5 at the end (other jobs on the machine slow both modes; the parallel one more).

| mode | candidates at once | ngspice per candidate | wall time (s) | trials per minute |
|---|---|---|---|---|
| serial | 1 | 1 | 542 | 1.3 |
| parallel | 4 | 2 | 154 | 4.7 |

Speed-up: **3.52x**.

## Time to the committed optimum (the study that produced each committed record)

From the study under build/ when it is there (wall minutes from its first trial), else from the committed reports/<kit>/<topology>/trials.csv (candidate evaluation seconds summed up to and including the committed trial: compute, not wall time). Trial 0 is the warm start (the record the study started from), so a committed trial 0 means the search found nothing smaller that signed off.

| kit | topology | committed trial | trials in study | minutes to it | block um^2 |
|---|---|---|---|---|---|
| sg13g2 | cross_coupled | 0 | 64 | 1.0 (summed) | 283.5 |
| sg13g2 | wilson | 0 | 64 | 1.5 (summed) | 306.3 |
| sg13g2 | split_input | 45 | 64 | 24.9 (summed) | 249.1 |
| sky130 | cross_coupled | 61 | 64 | 32.9 (summed) | 359.8 |
| sky130 | wilson | not optimised | | | |
| sky130 | split_input | 0 | 64 | 0.5 (summed) | 414.2 |
