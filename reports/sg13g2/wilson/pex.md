<!-- zapshift stamp ba7c5efb5d4aec04  2026-12-16T05:20:36+00:00  git 148699d2db10+dirty
     inputs (sha256): record e8d26305984a, kit 76843045e508, spec fdd540c8b3ca, template:blocks/wilson.spice.j2 bdbba4c4f3d5, template:benches/common.j2 07023babbb8e, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 b11505b9e7b6, gds 3f5a3dc84d9c, extracted 3b281c616c2e, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: ci corners, 0-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sg13g2

**Verdict: FAIL** on the extracted block (ci corner set, 0-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 470.0 um^2 (shifter 248.5, driver 221.4). Extraction: 30 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.7 | 2.45 | 0.76 | 3 ns | 3.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.7 | 2.45 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.7 | 4 | 1.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.14 | 1.61 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.29 | 1.86 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.26 | 1.79 | 0.52 | 6 ns | 6.0 | PASS |
| trf | tt_27C_L1_H1 | 0.724 | 0.728 | 0.0039 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 1.14 | 1.14 | 0.0073 | 1 ns | 1.0 | FAIL |
| trf | ff_-40C_L1.1_H1.1 | 0.543 | 0.546 | 0.0036 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.643 | 0.647 | 0.004 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.61 | 0.615 | 0.0044 | 1 ns | 1.0 | PASS |
| duty | tt_27C_L1_H1 | 3.25 | 5.74 | 2.5 | 5 % | 5.0 | FAIL |
| duty | ss_125C_L0.9_H0.9 | 5.56 | 9.81 | 4.3 | 5 % | 5.0 | FAIL |
| duty | ff_-40C_L1.1_H1.1 | 1.94 | 3.48 | 1.5 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.13 | 2.47 | 1.3 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 2.19 | 3.9 | 1.7 | 5 % | 5.0 | PASS |
| istatic | tt_27C_L1_H1 | 0.0363 | 0.0363 | 2e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00321 | 0.00323 | 2.4e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.441 | 0.441 | 2.2e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.112 | 0.112 | 2.2e-05 | 10 nA | 10.0 | PASS |
| energy | tt_27C_L1_H1 | 25 | 25.9 | 0.83 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25 | 25.8 | 0.83 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 25.2 | 26 | 0.84 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.1 | 25.9 | 0.83 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 25.2 | 26.1 | 0.84 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.2 | 20.8 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 30.6 | 31.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 30.5 | 31.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 30.6 | 31.6 | | | 30.0 | info |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -6e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -5.6e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -5e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -5.5e-11 | 90 % | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00023 | 0.00023 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 5.02 | 7.87 | 1.57 |
| OUT | 6.82 | 12.09 | 1.77 |
| VDDH | 12.52 | 25.04 | 2 |
| VDDL | 0.52 | 0.7585 | 1.45 |
| VSS | 14.22 | 35.2 | 2.48 |
| INB (a_306_190#) | 5.26 | 5.257 | 1 |
| X (a_1124_190#) | 4.24 | 4.264 | 1.01 |
| Y (a_1194_1984#) | 5.34 | 5.343 | 1 |
| Z (a_1496_190#) | 6.27 | 6.323 | 1.01 |
| ZB (a_2034_190#) | 6.07 | 6.07 | 1 |
| d1 (a_3438_2264#) | 5.37 | 5.379 | 1 |
| d2 (a_3810_2068#) | 10.37 | 10.39 | 1 |

RC netlist at typical (information, 210 resistors): tpd 2.47 ns (C only 2.45), energy 25.9 pJ (C only 25.9).

## Output strap

Not measured: layout sg13g2: the generator reports no OUT strap (Built.extra['strap'])

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology wilson --corners ci --mc 0`
