<!-- zapshift stamp 767b6aa9b2778923  2026-12-16T14:43:38+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): gds df9133539bbd, record 1f715df2d26a, kit 9b7f6985b852, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x split_input, CI corners -->

# Four-channel bank: split_input on sg13g2

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 962.9 | 249.1 | 996.6 | 33.7 | 0.966 |

## Sign-off of the bank layout

- KLayout sg13g2 deck (run_drc.py main+extra, --no_density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sg13g2.drc): CLEAN (0 errors)
- KLayout sg13g2 LVS (run_lvs.py --run_mode=deep): MATCH (log: 'Netlists match')
- Extraction (Magic, C only): 172 fingers -> 56 devices, matching the flattened bank netlist's 56

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.88 | 1.88 | 1.88 | 1.88 | PASS |
| tpd_worst | 6 ns | 6.0 | 3.05 | 3.05 | 3.05 | 3.05 | PASS |
| trf | 1 ns | 1.0 | 0.917 | 0.917 | 0.917 | 0.917 | PASS |
| duty | 5 % | 5.0 | 2.59 | 2.59 | 2.59 | 2.59 | PASS |
| istatic | 10 nA | 10.0 | 1.72 | 1.72 | 1.72 | 1.72 | PASS |
| energy | 30 pJ | 30.0 | 27.2 | 27.2 | 27.2 | 27.2 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.00017 | 0.00017 | 0.00017 | 0.00017 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 0.342 | 1.28 | 0.677 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 0.975 | 1.28 | 0.677 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.32 | 1.29 | 0.651 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 2.56 | 1.29 | 0.661 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 0.342 | 1.28 | 0.547 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.7 | 1.28 | 0.557 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 3.32 | 1.29 | 0.608 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.68 | 1.29 | 0.623 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.31 | 0.674 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 0.305 | 1.46 | 0.848 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 0.865 | 1.46 | 0.848 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 2.97 | 1.48 | 0.824 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.29 | 1.48 | 0.833 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 0.306 | 1.46 | 0.716 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 4.2 | 1.46 | 0.725 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 2.96 | 1.48 | 0.78 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 4.19 | 1.48 | 0.794 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.5 | 0.841 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_lo | 0.293 | 1.93 | 1.73 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_hi | 0.645 | 1.93 | 1.73 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_lo | 2.86 | 1.94 | 1.7 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_hi | 1.74 | 1.94 | 1.7 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_lo | 0.293 | 1.93 | 1.58 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_hi | 3.19 | 1.93 | 1.59 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_lo | 2.85 | 1.94 | 1.65 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_hi | 3.19 | 1.94 | 1.66 | PASS |
| fs_-40C_L0.9_H0.9 | all | n/a | 1.96 | 1.72 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 0.292 | 1.68 | 1.56 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 0.894 | 1.68 | 1.56 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 2.85 | 1.69 | 1.53 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.37 | 1.7 | 1.54 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 0.292 | 1.68 | 1.43 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.35 | 1.68 | 1.44 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 2.84 | 1.69 | 1.49 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.34 | 1.7 | 1.5 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.71 | 1.55 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 0.181 | 3.07 | 2.6 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.442 | 3.07 | 2.6 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 1.76 | 3.08 | 2.58 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.22 | 3.09 | 2.59 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 0.181 | 3.07 | 2.46 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.24 | 3.07 | 2.46 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 1.76 | 3.09 | 2.53 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.24 | 3.09 | 2.54 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 3.11 | 2.57 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 0.262 | 1.89 | 1.48 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 0.681 | 1.89 | 1.48 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.56 | 1.9 | 1.45 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 1.84 | 1.9 | 1.46 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 0.263 | 1.89 | 1.34 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.37 | 1.89 | 1.35 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 2.56 | 1.9 | 1.41 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.36 | 1.9 | 1.42 | PASS |
| tt_27C_L1_H1 | all | n/a | 1.92 | 1.47 | PASS |

Worst quiet-output glitch: **4.7 % of VDDH**; all four switching together: worst tpd 3.11 ns, worst duty 2.57 %.

Re-run: `python -m zapshift bank --kit sg13g2 --topology split_input`
