<!-- zapshift stamp 9b81830d397918fb  2026-12-16T07:47:54+00:00  git dbd234a65769
     inputs (sha256): gds 7cc698023929, record 77bb7acbafbf, kit 403c744449fa, template:blocks/bank.spice.j2 60fff5fcb582, template:benches/crosstalk.cir.j2 e95db386aab5
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: bank of 4 x cross_coupled, CI corners -->

# Four-channel bank: cross_coupled on sky130

**Verdict: PASS** (DRC, guard-ring rule, LVS, every row per channel after extraction at the CI corners, crosstalk).

![bank layout](bank.png)

## Area

| bank um^2 | single block um^2 | 4 x single | saved by the shared ring | bank / 4 x single |
|---|---|---|---|---|
| 1455.6 | 366.6 | 1466.5 | 10.8 | 0.993 |

## Sign-off of the bank layout

- Magic drc(full), flattened block: CLEAN (0 errors)
- KLayout sky130A_mr.drc (feol, beol, offgrid; no density): CLEAN (0 errors)
- guard-ring rule (rules/guard_ring_sky130.yaml, bank mode): CLEAN (0 errors)
- netgen (sky130A_setup.tcl), flattened block vs record netlist: MATCH (Circuits match uniquely.; no property errors)
- Extraction (Magic, C only): 160 fingers -> 64 devices, matching the flattened bank netlist's 64

## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)

| row | limit | brief | channel 0 | channel 1 | channel 2 | channel 3 | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.66 | 1.63 | 1.68 | 1.69 | PASS |
| tpd_worst | 6 ns | 6.0 | 2.4 | 2.35 | 2.41 | 2.43 | PASS |
| trf | 1 ns | 1.0 | 0.91 | 0.91 | 0.909 | 0.909 | PASS |
| duty | 5 % | 5.0 | 0.561 | 1.05 | 1.47 | 1.58 | PASS |
| istatic | 10 nA | 10.0 | 7.52 | 7.52 | 7.52 | 7.52 | PASS |
| energy | 30 pJ | 30.0 | 27.6 | 27.5 | 27.5 | 27.5 | PASS |
| toggle_lowvddl | 90 % | (text) | 100 | 100 | 100 | 100 | PASS |
| startup | 1 us | (text) | 0.0002 | 0.0002 | 0.0002 | 0.0002 | PASS |

## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)

Quiet outputs' glitch = largest excursion from their level, limit 10 % of VDDH; the toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.

| corner | case | glitch % VDDH | tpd ns | duty % | verdict |
|---|---|---|---|---|---|
| ff_-40C_L1.1_H1.1 | ch0_quiet_lo | 1.84 | 1.3 | 0.322 | PASS |
| ff_-40C_L1.1_H1.1 | ch0_quiet_hi | 1.46 | 1.3 | 0.328 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_lo | 3.43 | 1.29 | 0.751 | PASS |
| ff_-40C_L1.1_H1.1 | ch1_quiet_hi | 2.93 | 1.29 | 0.772 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_lo | 5 | 1.34 | 1 | PASS |
| ff_-40C_L1.1_H1.1 | ch2_quiet_hi | 4.34 | 1.34 | 1.04 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_lo | 4.9 | 1.36 | 1.08 | PASS |
| ff_-40C_L1.1_H1.1 | ch3_quiet_hi | 4.27 | 1.36 | 1.12 | PASS |
| ff_-40C_L1.1_H1.1 | all | n/a | 1.43 | 1.11 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_lo | 1.62 | 1.45 | 0.351 | PASS |
| ff_27C_L1.1_H1.1 | ch0_quiet_hi | 1.29 | 1.45 | 0.356 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_lo | 3.03 | 1.43 | 0.8 | PASS |
| ff_27C_L1.1_H1.1 | ch1_quiet_hi | 2.6 | 1.44 | 0.819 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_lo | 4.42 | 1.48 | 1.05 | PASS |
| ff_27C_L1.1_H1.1 | ch2_quiet_hi | 3.85 | 1.48 | 1.08 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_lo | 4.35 | 1.51 | 1.13 | PASS |
| ff_27C_L1.1_H1.1 | ch3_quiet_hi | 3.8 | 1.51 | 1.16 | PASS |
| ff_27C_L1.1_H1.1 | all | n/a | 1.58 | 1.16 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_lo | 1.71 | 1.61 | 0.582 | PASS |
| sf_-40C_L0.9_H1.1 | ch0_quiet_hi | 1.45 | 1.61 | 0.589 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_lo | 3.2 | 1.6 | 1.08 | PASS |
| sf_-40C_L0.9_H1.1 | ch1_quiet_hi | 2.9 | 1.6 | 1.1 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_lo | 4.67 | 1.67 | 1.5 | PASS |
| sf_-40C_L0.9_H1.1 | ch2_quiet_hi | 4.3 | 1.67 | 1.54 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_lo | 4.58 | 1.7 | 1.63 | PASS |
| sf_-40C_L0.9_H1.1 | ch3_quiet_hi | 4.23 | 1.71 | 1.67 | PASS |
| sf_-40C_L0.9_H1.1 | all | n/a | 1.78 | 1.69 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_lo | 1.07 | 2.47 | 0.0465 | PASS |
| ss_125C_L0.9_H0.9 | ch0_quiet_hi | 0.832 | 2.47 | 0.051 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_lo | 2.01 | 2.43 | 0.872 | PASS |
| ss_125C_L0.9_H0.9 | ch1_quiet_hi | 1.71 | 2.43 | 0.886 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_lo | 2.93 | 2.51 | 1.32 | PASS |
| ss_125C_L0.9_H0.9 | ch2_quiet_hi | 2.53 | 2.51 | 1.34 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_lo | 2.9 | 2.54 | 1.46 | PASS |
| ss_125C_L0.9_H0.9 | ch3_quiet_hi | 2.5 | 2.54 | 1.49 | PASS |
| ss_125C_L0.9_H0.9 | all | n/a | 2.62 | 1.5 | PASS |
| tt_27C_L1_H1 | ch0_quiet_lo | 1.47 | 1.73 | 0.208 | PASS |
| tt_27C_L1_H1 | ch0_quiet_hi | 1.13 | 1.73 | 0.214 | PASS |
| tt_27C_L1_H1 | ch1_quiet_lo | 2.76 | 1.71 | 0.8 | PASS |
| tt_27C_L1_H1 | ch1_quiet_hi | 2.28 | 1.71 | 0.819 | PASS |
| tt_27C_L1_H1 | ch2_quiet_lo | 4.02 | 1.77 | 1.13 | PASS |
| tt_27C_L1_H1 | ch2_quiet_hi | 3.39 | 1.77 | 1.16 | PASS |
| tt_27C_L1_H1 | ch3_quiet_lo | 3.96 | 1.8 | 1.23 | PASS |
| tt_27C_L1_H1 | ch3_quiet_hi | 3.34 | 1.8 | 1.27 | PASS |
| tt_27C_L1_H1 | all | n/a | 1.87 | 1.27 | PASS |

Worst quiet-output glitch: **5 % of VDDH**; all four switching together: worst tpd 2.62 ns, worst duty 1.69 %.

Re-run: `python -m zapshift bank --kit sky130 --topology cross_coupled`
