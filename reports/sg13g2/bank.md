<!-- zapshift stamp f1ed223cb4e0e939  2026-12-16T07:36:19+00:00  git f01050ecb57e+dirty
     inputs (sha256): gds 2438c0679ae6, record 75cb80dd5eb5, kit 46c259c8a41b, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: bank of 4 x cross_coupled, CI corners -->

# Four-channel bank: cross_coupled on sg13g2

**Verdict: FAIL** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 1102.1 | 283.8 | 1135.2 | 33.1 | 0.971 |

## Sign-off of the bank layout

- KLayout sg13g2 deck (run_drc.py main+extra, --no_density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sg13g2.drc): CLEAN (0 errors)
- KLayout sg13g2 LVS (run_lvs.py --run_mode=deep): MATCH (log: 'Netlists match')
- Extraction (Magic, C only): 144 fingers -> 56 devices, matching the flattened bank netlist's 56

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.75 | 1.75 | 1.75 | 1.75 | PASS |
| tpd_worst | 6 ns | 6.0 | 2.8 | 2.8 | 2.8 | 2.8 | PASS |
| trf | 1 ns | 1.0 | 0.908 | 0.908 | 0.908 | 0.908 | PASS |
| duty | 5 % | 5.0 | 3.47 | 3.47 | 3.47 | 3.47 | PASS |
| istatic | 10 nA | 10.0 | 1.96 | 1.96 | 1.96 | 1.96 | PASS |
| energy | 30 pJ | 30.0 | 27 | 27 | 27 | 27 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.00017 | 0.00017 | 0.00017 | 0.00017 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 0.254 | 1.25 | 1.65 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 0.713 | 1.25 | 1.65 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.36 | 1.27 | 1.62 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 1.82 | 1.27 | 1.62 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 0.26 | 1.26 | 1.18 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 13.9 | 1.26 | 1.28 | FAIL |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 3.33 | 1.27 | 1.24 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 13.9 | 1.27 | 1.36 | FAIL |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.29 | 1.68 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 0.228 | 1.41 | 1.77 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 0.637 | 1.41 | 1.77 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.01 | 1.42 | 1.74 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 1.69 | 1.42 | 1.75 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 0.234 | 1.41 | 1.29 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 12.8 | 1.41 | 1.39 | FAIL |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 2.98 | 1.42 | 1.36 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 12.8 | 1.42 | 1.47 | FAIL |
| ff_27C_L1.1_H1.1 | all | n/a | 1.45 | 1.8 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 0.216 | 1.66 | 2.75 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 0.652 | 1.66 | 2.75 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 2.87 | 1.68 | 2.72 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 1.72 | 1.68 | 2.73 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 0.22 | 1.67 | 2.27 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 13.1 | 1.67 | 2.38 | FAIL |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 2.85 | 1.68 | 2.35 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 13.1 | 1.68 | 2.45 | FAIL |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.7 | 2.77 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 0.135 | 2.81 | 3.46 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.323 | 2.81 | 3.46 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 1.8 | 2.83 | 3.44 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1 | 2.83 | 3.45 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 0.138 | 2.81 | 2.97 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 7.71 | 2.81 | 3.03 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 1.79 | 2.83 | 3.05 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 7.7 | 2.83 | 3.12 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 2.86 | 3.49 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 0.195 | 1.76 | 2.21 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 0.496 | 1.76 | 2.21 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.6 | 1.78 | 2.18 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 1.41 | 1.78 | 2.19 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 0.2 | 1.77 | 1.72 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 10.7 | 1.77 | 1.81 | FAIL |
| tt_27C_L1_H1 | ch3_quiet_lo | 2.58 | 1.78 | 1.8 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 10.7 | 1.78 | 1.89 | FAIL |
| tt_27C_L1_H1 | all | n/a | 1.81 | 2.25 | PASS |

Worst quiet-output glitch: **13.9 % of VDDH**; all four switching together: worst tpd 2.86 ns, worst duty 3.49 %.

Re-run: `python -m zapshift bank --kit sg13g2 --topology cross_coupled`
