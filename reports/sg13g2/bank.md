<!-- zapshift stamp 7a4552667ee74d42  2026-12-16T08:28:46+00:00  git b96834939be0+dirty
     inputs (sha256): gds af472c949d73, record 75cb80dd5eb5, kit 1781a8098fb8, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x cross_coupled, CI corners -->

# Four-channel bank: cross_coupled on sg13g2

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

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
| tpd_typ | 3 ns | 3.0 | 1.76 | 1.76 | 1.76 | 1.76 | PASS |
| tpd_worst | 6 ns | 6.0 | 2.8 | 2.8 | 2.8 | 2.8 | PASS |
| trf | 1 ns | 1.0 | 0.908 | 0.908 | 0.908 | 0.908 | PASS |
| duty | 5 % | 5.0 | 3.45 | 3.45 | 3.45 | 3.45 | PASS |
| istatic | 10 nA | 10.0 | 1.96 | 1.96 | 1.96 | 1.96 | PASS |
| energy | 30 pJ | 30.0 | 27 | 27 | 27 | 27 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.00017 | 0.00017 | 0.00017 | 0.00017 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 0.254 | 1.26 | 1.64 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 0.708 | 1.26 | 1.64 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.36 | 1.27 | 1.61 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 2.38 | 1.27 | 1.62 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 0.254 | 1.25 | 1.5 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.48 | 1.26 | 1.51 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 3.36 | 1.27 | 1.56 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.47 | 1.27 | 1.58 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.29 | 1.67 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 0.228 | 1.41 | 1.76 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 0.634 | 1.41 | 1.76 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.01 | 1.42 | 1.73 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.15 | 1.42 | 1.74 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 0.228 | 1.41 | 1.61 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 4.05 | 1.41 | 1.62 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 3.01 | 1.42 | 1.68 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 4.04 | 1.42 | 1.7 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.44 | 1.79 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 0.216 | 1.67 | 2.74 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 0.649 | 1.67 | 2.74 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 2.87 | 1.68 | 2.72 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.2 | 1.68 | 2.72 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 0.216 | 1.67 | 2.6 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.15 | 1.67 | 2.61 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 2.87 | 1.68 | 2.67 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.14 | 1.68 | 2.68 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.7 | 2.77 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 0.135 | 2.81 | 3.44 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.323 | 2.81 | 3.44 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 1.8 | 2.83 | 3.42 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.15 | 2.83 | 3.43 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 0.135 | 2.81 | 3.29 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.16 | 2.81 | 3.29 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 1.8 | 2.83 | 3.37 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.15 | 2.83 | 3.38 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 2.86 | 3.47 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 0.195 | 1.77 | 2.2 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 0.495 | 1.77 | 2.2 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.6 | 1.78 | 2.17 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 1.71 | 1.78 | 2.18 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 0.196 | 1.77 | 2.05 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.22 | 1.77 | 2.06 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 2.59 | 1.78 | 2.13 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.22 | 1.78 | 2.14 | PASS |
| tt_27C_L1_H1 | all | n/a | 1.8 | 2.23 | PASS |

Worst quiet-output glitch: **4.48 % of VDDH**; all four switching together: worst tpd 2.86 ns, worst duty 3.47 %.

Re-run: `python -m zapshift bank --kit sg13g2 --topology cross_coupled`
