<!-- zapshift stamp 19dcb7d25e5a84a8  2026-12-16T06:13:22+00:00  git c03a9cc80937+dirty
     inputs (sha256): record 2e6d9f89011e, kit 9afff640082a, spec fdd540c8b3ca, template:blocks/cross_coupled.spice.j2 c9a52551c441, template:benches/common.j2 07023babbb8e, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6944005893f0, gds 7910191deb0d, extracted 4514580660f6, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: ci corners, 0-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130

**Verdict: FAIL** on the extracted block (ci corner set, 0-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 325.0 um^2 (shifter 91.8, driver 233.2), utilisation 35 %. Extraction: 35 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.51 | 2 | 0.49 | 3 ns | 3.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.51 | 2 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.18 | 2.91 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.12 | 1.47 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.39 | 1.86 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.28 | 1.67 | 0.39 | 6 ns | 6.0 | PASS |
| trf | tt_27C_L1_H1 | 0.744 | 0.751 | 0.0071 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 1.06 | 1.07 | 0.0066 | 1 ns | 1.0 | FAIL |
| trf | ff_-40C_L1.1_H1.1 | 0.579 | 0.584 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.633 | 0.633 | 0.00023 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.671 | 0.673 | 0.0028 | 1 ns | 1.0 | PASS |
| duty | tt_27C_L1_H1 | 3 | 4.77 | 1.8 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 4.46 | 7.06 | 2.6 | 5 % | 5.0 | FAIL |
| duty | ff_-40C_L1.1_H1.1 | 2.13 | 3.4 | 1.3 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.69 | 4.1 | 1.4 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 2.45 | 3.9 | 1.5 | 5 % | 5.0 | PASS |
| istatic | tt_27C_L1_H1 | 0.433 | 0.473 | 0.041 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0418 | 0.0677 | 0.026 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.08 | 7.16 | 0.084 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.3 | 1.33 | 0.028 | 10 nA | 10.0 | PASS |
| energy | tt_27C_L1_H1 | 25.7 | 26.6 | 0.87 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25.8 | 26.7 | 0.86 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 25.7 | 26.6 | 0.9 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.7 | 26.5 | 0.87 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 25.8 | 26.7 | 0.91 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 31.3 | 32.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.2 | 32.4 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 31.4 | 32.5 | | | 30.0 | info |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -5.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00022 | 0.00023 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.16 | 5.075 | 1.6 |
| OUT | 25.96 | 45.96 | 1.77 |
| VDDH | 46.39 | 72.94 | 1.57 |
| VDDL | 1.34 | 1.906 | 1.42 |
| VSS | 37.45 | 86.73 | 2.32 |
| INB (a_167_185#) | 3.48 | 3.499 | 1 |
| Q (a_219_1429#) | 5.64 | 5.67 | 1.01 |
| QB (a_419_1526#) | 5.73 | 5.765 | 1.01 |
| d1 (a_1479_1526#) | 6.30 | 6.329 | 1 |
| d2 (a_1755_1526#) | 21.32 | 21.45 | 1.01 |

RC netlist at typical (information, 220 resistors): tpd 2.07 ns (C only 2), energy 26.8 pJ (C only 26.6).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.93 um between its ends. Extracted by Magic: **45.8 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.37 sq): 45.8 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology cross_coupled --corners ci --mc 0`
