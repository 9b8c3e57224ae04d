# Post-extraction check: wilson on sky130

**Verdict: FAIL** on the extracted block (ci corner set, 0-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 630.4 um^2 (shifter 235.7, driver 318.0). Extraction: 37 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.79 | 2.94 | 1.1 | 3 ns | 3.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.79 | 2.94 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.61 | 4.32 | 1.7 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.25 | 1.99 | 0.74 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.33 | 2.15 | 0.82 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.34 | 2.1 | 0.76 | 6 ns | 6.0 | PASS |
| trf | tt_27C_L1_H1 | 0.743 | 0.748 | 0.005 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 1.06 | 1.06 | 0.0016 | 1 ns | 1.0 | FAIL |
| trf | ff_-40C_L1.1_H1.1 | 0.578 | 0.58 | 0.0019 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.633 | 0.63 | -0.0024 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.67 | 0.67 | -0.00014 | 1 ns | 1.0 | PASS |
| duty | tt_27C_L1_H1 | 3.56 | 7.86 | 4.3 | 5 % | 5.0 | FAIL |
| duty | ss_125C_L0.9_H0.9 | 5.52 | 11.9 | 6.4 | 5 % | 5.0 | FAIL |
| duty | ff_-40C_L1.1_H1.1 | 2.07 | 4.7 | 2.6 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.61 | 4.08 | 2.5 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 2.05 | 4.7 | 2.6 | 5 % | 5.0 | PASS |
| istatic | tt_27C_L1_H1 | 0.436 | 0.477 | 0.041 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0448 | 0.0707 | 0.026 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.08 | 7.16 | 0.084 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.31 | 1.34 | 0.028 | 10 nA | 10.0 | PASS |
| energy | tt_27C_L1_H1 | 25.7 | 26.6 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25.8 | 26.7 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 25.7 | 26.6 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.6 | 26.5 | 0.92 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 25.8 | 26.7 | 0.97 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 31.2 | 32.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.1 | 32.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 31.3 | 32.5 | | | 30.0 | info |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -9.3e-08 | 90 % | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00022 | 0.00023 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 4.02 | 6.132 | 1.53 |
| OUT | 17.56 | 32.09 | 1.83 |
| VDDH | 51.17 | 76.58 | 1.5 |
| VDDL | 2.40 | 3.323 | 1.38 |
| VSS | 47.36 | 90.57 | 1.91 |
| INB (a_173_95#) | 5.00 | 5.013 | 1 |
| X (a_1365_131#) | 5.36 | 5.388 | 1.01 |
| Y (a_1265_2134#) | 7.88 | 7.883 | 1 |
| Z (a_1801_131#) | 6.68 | 6.718 | 1.01 |
| ZB (a_2237_131#) | 7.47 | 7.488 | 1 |
| d1 (a_4295_131#) | 7.90 | 7.929 | 1 |
| d2 (a_4721_2029#) | 21.41 | 21.52 | 1.01 |

RC netlist at typical (information, 473 resistors): tpd 3 ns (C only 2.94), energy 26.8 pJ (C only 26.6).

## Output strap

Not measured: layout sky130: the generator reports no OUT strap (Built.extra['strap'])

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology wilson --corners ci --mc 0`
