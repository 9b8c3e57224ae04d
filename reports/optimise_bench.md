# Optimiser benchmark

Written by `python -m zapshift optimise --benchmark --kit sg13g2 --topology cross_coupled`: 12 trials of a fresh study (same seed; staged evaluation on the extracted block), machine with 8 usable cores; 2026-12-16, load average 1.2 at the start and 2.2 at the end (other jobs on the machine slow both modes; the parallel one more).

| mode | candidates at once | ngspice per candidate | wall time (s) | trials per minute |
|---|---|---|---|---|
| serial | 1 | 1 | 266 | 2.7 |
| parallel | 4 | 2 | 112 | 6.4 |

Speed-up: **2.38x**.

## Time to the committed optimum (the study that produced each committed record)

From the study under build/ when it is there (wall minutes from its first trial), else from the committed reports/<kit>/<topology>/trials.csv (candidate evaluation seconds summed up to and including the committed trial: compute, not wall time). Trial 0 is the warm start (the record the study started from), so a committed trial 0 means the search found nothing smaller that signed off.

| kit | topology | committed trial | trials in study | minutes to it | block um^2 |
|---|---|---|---|---|---|
| sg13g2 | cross_coupled | 0 | 64 | 3.6 (wall) | 283.5 |
| sg13g2 | wilson | 61 | 64 | 24.7 (wall) | 291.4 |
| sg13g2 | split_input | 62 | 64 | 30.7 (wall) | 244.1 |
| sky130 | cross_coupled | 61 | 64 | 24.0 (wall) | 339.0 |
| sky130 | wilson | 0 | 64 | 3.2 (wall) | 367.4 |
| sky130 | split_input | 58 | 64 | 20.4 (wall) | 385.6 |
