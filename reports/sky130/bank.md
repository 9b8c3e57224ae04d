<!-- zapshift stamp c47a1e59f8798c8f  2026-12-16T23:07:02+00:00  git a5bc891c8243+dirty
     inputs (sha256): gds fa464709cd9a, record b9dce559b9ff, kit 60802430a1c6, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x cross_coupled, CI corners -->

# Four-channel bank: cross_coupled on sky130

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 1430.8 | 339.0 | 1356.0 | -74.8 | 1.055 |

## Sign-off of the bank layout

- Magic drc(full), flattened block: CLEAN (0 errors)
- KLayout sky130A_mr.drc (feol, beol, offgrid; no density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sky130.yaml, bank mode): CLEAN (0 errors)
- netgen (sky130A_setup.tcl), flattened block vs record netlist: MATCH (Circuits match uniquely.; no property errors)
- Extraction (Magic, C only): 180 fingers -> 64 devices, matching the flattened bank netlist's 64

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.96 | 1.73 | 1.78 | 1.75 | PASS |
| tpd_worst | 6 ns | 6.0 | 2.94 | 2.52 | 2.55 | 2.51 | PASS |
| trf | 1 ns | 1.0 | 0.958 | 0.956 | 0.956 | 0.956 | PASS |
| duty | 5 % | 5.0 | 1.89 | 0.753 | 1.2 | 0.961 | PASS |
| istatic | 10 nA | 10.0 | 6.85 | 6.85 | 6.85 | 6.85 | PASS |
| energy | 30 pJ | 30.0 | 27.7 | 27.5 | 27.6 | 27.5 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.00021 | 0.00021 | 0.00021 | 0.00021 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 1.84 | 1.47 | 0.607 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 1.48 | 1.47 | 0.6 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.55 | 1.35 | 0.284 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 3.02 | 1.35 | 0.308 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 5.22 | 1.4 | 0.56 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.52 | 1.4 | 0.603 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 5.12 | 1.39 | 0.41 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.44 | 1.39 | 0.453 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.51 | 0.751 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 1.62 | 1.67 | 0.779 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 1.3 | 1.67 | 0.773 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.12 | 1.5 | 0.183 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.68 | 1.5 | 0.204 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 4.6 | 1.55 | 0.433 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 4.01 | 1.55 | 0.47 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 4.53 | 1.54 | 0.304 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 3.95 | 1.54 | 0.342 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.71 | 0.863 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_lo | 1.6 | 2.04 | 0.784 | PASS |
| fs_-40C_L0.9_H0.9 | ch0_quiet_hi | 1.09 | 2.04 | 0.777 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_lo | 3.1 | 1.89 | 0.626 | PASS |
| fs_-40C_L0.9_H0.9 | ch1_quiet_hi | 2.27 | 1.9 | 0.651 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_lo | 4.55 | 1.99 | 1.11 | PASS |
| fs_-40C_L0.9_H0.9 | ch2_quiet_hi | 3.37 | 1.99 | 1.16 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_lo | 4.46 | 1.96 | 0.852 | PASS |
| fs_-40C_L0.9_H0.9 | ch3_quiet_hi | 3.3 | 1.96 | 0.897 | PASS |
| fs_-40C_L0.9_H0.9 | all | n/a | 2.13 | 1.4 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 1.71 | 1.79 | 0.19 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 1.46 | 1.79 | 0.183 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 3.31 | 1.73 | 0.814 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.99 | 1.73 | 0.837 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 4.87 | 1.81 | 1.26 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.47 | 1.81 | 1.3 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 4.77 | 1.78 | 1.03 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.4 | 1.78 | 1.07 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.92 | 1.58 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 1.05 | 3.01 | 1.87 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.838 | 3.01 | 1.86 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 2.05 | 2.6 | 0.117 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.76 | 2.6 | 0.101 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 3.02 | 2.66 | 0.309 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.63 | 2.66 | 0.338 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 2.98 | 2.63 | 0.115 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.6 | 2.64 | 0.144 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 3.06 | 1.96 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 1.46 | 2.02 | 0.942 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 1.14 | 2.02 | 0.936 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.83 | 1.81 | 0.23 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 2.36 | 1.81 | 0.251 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 4.16 | 1.87 | 0.548 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.52 | 1.88 | 0.585 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 4.09 | 1.85 | 0.39 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.47 | 1.86 | 0.427 | PASS |
| tt_27C_L1_H1 | all | n/a | 2.06 | 1.05 | PASS |

Worst quiet-output glitch: **5.22 % of VDDH**; all four switching together: worst tpd 3.06 ns, worst duty 1.96 %.

Re-run: `python -m zapshift bank --kit sky130 --topology cross_coupled`
