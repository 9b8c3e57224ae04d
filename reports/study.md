# zapshift study: ranking

Written by `make study` from this run's measurements. Rank = smallest drawn block area among blocks that pass every spec row (simulation at the study's corners and Monte Carlo, drawn areas), DRC and LVS.

| rank | kit | topology | block um^2 | shifter um^2 | driver um^2 | tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | sim | DRC | LVS | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2 | cross_coupled | 376.9 | 145 | 231.8 | 1.51 | 2.38 | 0.724 | 3.84 | 25.1 | 0.433 | PASS | clean | match | PASS |
| 2 | sg13g2 | split_input | 461.7 | 215.3 | 246.4 | 1.37 | 2.16 | 0.724 | 2.89 | 25 | 0.471 | PASS | clean | match | PASS |
| 3 | sg13g2 | wilson | 470 | 248.5 | 221.4 | 1.7 | 2.7 | 0.724 | 3.25 | 25 | 3.59 | PASS | clean | match | PASS |
| 1 | sky130 | cross_coupled | 578.2 | 178.5 | 318.2 | 1.51 | 2.19 | 0.743 | 3.01 | 25.7 | 7.11 | PASS | clean | match | PASS |
| 2 | sky130 | wilson | 630.8 | 235.7 | 318.2 | 1.79 | 3.61 | 0.743 | 3.56 | 25.7 | 7.16 | PASS | clean | match | PASS |
| 3 | sky130 | split_input | 630.8 | 209.1 | 318.2 | 1.4 | 2.01 | 0.743 | 2.26 | 25.6 | 7.19 | PASS | clean | match | PASS |

![area versus delay](study.png)
