<!-- zapshift stamp af601d1e92da1e88  2026-12-16T22:39:51+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): gds 36230ea05118, record 901f8f2c45c7, kit 9b7f6985b852, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x split_input, CI corners -->

# Four-channel bank: split_input on sg13g2

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 941.8 | 244.1 | 976.5 | 34.7 | 0.965 |

## Sign-off of the bank layout

- KLayout sg13g2 deck (run_drc.py main+extra, --no_density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sg13g2.drc): CLEAN (0 errors)
- KLayout sg13g2 LVS (run_lvs.py --run_mode=deep): MATCH (log: 'Netlists match')
- Extraction (Magic, C only): 196 fingers -> 56 devices, matching the flattened bank netlist's 56

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.93 | 1.93 | 1.93 | 1.93 | PASS |
| tpd_worst | 6 ns | 6.0 | 3.16 | 3.16 | 3.16 | 3.16 | PASS |
| trf | 1 ns | 1.0 | 0.885 | 0.885 | 0.885 | 0.885 | PASS |
| duty | 5 % | 5.0 | 3.96 | 3.96 | 3.96 | 3.96 | PASS |
| istatic | 10 nA | 10.0 | 1.75 | 1.75 | 1.75 | 1.75 | PASS |
| energy | 30 pJ | 30.0 | 27.5 | 27.5 | 27.5 | 27.5 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.00016 | 0.00016 | 0.00016 | 0.00016 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 0.5 | 1.3 | 1.2 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 1.05 | 1.3 | 1.2 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 4.09 | 1.31 | 1.17 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 2.8 | 1.31 | 1.18 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 0.5 | 1.3 | 1.05 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.95 | 1.3 | 1.07 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 4.08 | 1.31 | 1.12 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.94 | 1.31 | 1.14 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.33 | 1.19 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 0.446 | 1.49 | 1.49 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 0.933 | 1.49 | 1.49 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.64 | 1.51 | 1.46 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.52 | 1.51 | 1.48 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 0.447 | 1.49 | 1.34 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 4.45 | 1.49 | 1.35 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 3.64 | 1.51 | 1.42 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 4.44 | 1.51 | 1.43 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.53 | 1.48 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_lo | 0.43 | 1.98 | 2.45 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_hi | 0.694 | 1.98 | 2.45 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_lo | 3.52 | 1.99 | 2.41 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_hi | 1.92 | 1.99 | 2.43 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_lo | 0.43 | 1.98 | 2.29 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_hi | 3.38 | 1.98 | 2.3 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_lo | 3.52 | 1.99 | 2.37 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_hi | 3.37 | 1.99 | 2.38 | PASS |
| fs_-40C_L0.9_H0.9 | all | n/a | 2.02 | 2.44 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 0.427 | 1.7 | 2.06 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 0.961 | 1.7 | 2.06 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 3.5 | 1.72 | 2.04 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.6 | 1.72 | 2.05 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 0.427 | 1.7 | 1.92 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.59 | 1.7 | 1.93 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 3.5 | 1.72 | 1.99 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.58 | 1.72 | 2.01 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.74 | 2.05 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 0.265 | 3.17 | 3.96 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.478 | 3.17 | 3.96 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 2.18 | 3.19 | 3.95 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.35 | 3.19 | 3.95 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 0.266 | 3.17 | 3.81 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.38 | 3.17 | 3.82 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 2.18 | 3.19 | 3.9 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.38 | 3.19 | 3.91 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 3.22 | 3.93 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 0.385 | 1.94 | 2.24 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 0.735 | 1.94 | 2.24 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 3.15 | 1.95 | 2.22 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 2.02 | 1.95 | 2.23 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 0.385 | 1.94 | 2.1 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.57 | 1.94 | 2.1 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 3.15 | 1.95 | 2.17 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.56 | 1.95 | 2.19 | PASS |
| tt_27C_L1_H1 | all | n/a | 1.98 | 2.23 | PASS |

Worst quiet-output glitch: **4.95 % of VDDH**; all four switching together: worst tpd 3.22 ns, worst duty 3.93 %.

Re-run: `python -m zapshift bank --kit sg13g2 --topology split_input`
