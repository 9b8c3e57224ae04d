<!-- zapshift stamp cf8b3a04b8918e97  2026-12-16T14:29:31+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): gds bc3be28f2b47, record d2eb80c66349, kit bdbbb1dee7e6, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x cross_coupled, CI corners -->

# Four-channel bank: cross_coupled on sky130

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 1489.9 | 359.8 | 1439.2 | -50.8 | 1.035 |

## Sign-off of the bank layout

- Magic drc(full), flattened block: CLEAN (0 errors)
- KLayout sky130A_mr.drc (feol, beol, offgrid; no density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sky130.yaml, bank mode): CLEAN (0 errors)
- netgen (sky130A_setup.tcl), flattened block vs record netlist: MATCH (Circuits match uniquely.; no property errors)
- Extraction (Magic, C only): 168 fingers -> 64 devices, matching the flattened bank netlist's 64

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.76 | 1.71 | 1.77 | 1.79 | PASS |
| tpd_worst | 6 ns | 6.0 | 2.76 | 2.51 | 2.54 | 2.56 | PASS |
| trf | 1 ns | 1.0 | 0.921 | 0.92 | 0.92 | 0.919 | PASS |
| duty | 5 % | 5.0 | 1.1 | 1.17 | 1.62 | 1.73 | PASS |
| istatic | 10 nA | 10.0 | 7.33 | 7.33 | 7.33 | 7.33 | PASS |
| energy | 30 pJ | 30.0 | 27.9 | 27.8 | 27.8 | 27.8 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.0002 | 0.0002 | 0.0002 | 0.0002 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 1.73 | 1.36 | 0.468 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 1.39 | 1.36 | 0.474 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.42 | 1.35 | 0.88 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 2.96 | 1.35 | 0.902 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 5.06 | 1.4 | 1.2 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.47 | 1.41 | 1.24 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 4.97 | 1.43 | 1.33 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.4 | 1.43 | 1.37 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.5 | 1.39 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 1.52 | 1.53 | 0.431 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 1.22 | 1.53 | 0.435 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.01 | 1.5 | 0.846 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.63 | 1.5 | 0.865 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 4.47 | 1.56 | 1.17 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 3.97 | 1.56 | 1.2 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 4.4 | 1.58 | 1.31 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 3.9 | 1.59 | 1.34 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.66 | 1.37 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_lo | 1.51 | 1.86 | 0.17 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_hi | 1.02 | 1.86 | 0.177 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_lo | 3 | 1.86 | 0.908 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_hi | 2.21 | 1.86 | 0.93 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_lo | 4.44 | 1.96 | 1.45 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_hi | 3.33 | 1.97 | 1.49 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_lo | 4.35 | 2 | 1.61 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_hi | 3.26 | 2.01 | 1.66 | PASS |
| fs_-40C_L0.9_H0.9 | all | n/a | 2.1 | 1.68 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 1.62 | 1.7 | 0.682 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 1.37 | 1.71 | 0.688 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 3.2 | 1.7 | 1.26 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.93 | 1.7 | 1.28 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 4.74 | 1.78 | 1.71 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.42 | 1.79 | 1.75 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 4.65 | 1.82 | 1.87 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.35 | 1.83 | 1.91 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.9 | 1.95 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 0.992 | 2.83 | 1.08 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.781 | 2.83 | 1.08 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 1.99 | 2.6 | 0.201 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.72 | 2.6 | 0.187 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 2.95 | 2.64 | 0.409 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.6 | 2.65 | 0.436 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 2.92 | 2.69 | 0.62 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.56 | 2.69 | 0.647 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 2.86 | 1.07 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 1.37 | 1.82 | 0.059 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 1.06 | 1.82 | 0.0645 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.73 | 1.79 | 0.641 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 2.31 | 1.79 | 0.66 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 4.05 | 1.86 | 0.99 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.48 | 1.86 | 1.02 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 3.99 | 1.89 | 1.12 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.42 | 1.9 | 1.15 | PASS |
| tt_27C_L1_H1 | all | n/a | 1.97 | 1.18 | PASS |

Worst quiet-output glitch: **5.06 % of VDDH**; all four switching together: worst tpd 2.86 ns, worst duty 1.95 %.

Re-run: `python -m zapshift bank --kit sky130 --topology cross_coupled`
