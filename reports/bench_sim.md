# Simulation benchmark: CI bench set, serial vs parallel

Block cross_coupled on sg13g2: the CI corner set plus 40-run Monte Carlo, 22 ngspice processes (10 Monte Carlo samples per process). Machine: 8 cores usable. Written by `make bench-sim`.

| mode | parallel ngspice | wall time (s) |
|---|---|---|
| serial | 1 | 170.4 |
| parallel | 8 | 48.8 |

Speed-up: **3.49x** on 8 cores.
