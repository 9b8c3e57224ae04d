<!-- zapshift stamp cd27fa14fe04e55a  2026-12-16T05:24:39+00:00  git 6f9939df223e+dirty
     inputs (sha256): record ab7351a5cdbf, kit 07319c3a5410, spec fdd540c8b3ca, template:blocks/cross_coupled.spice.j2 c9a52551c441, template:benches/common.j2 07023babbb8e, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 b11505b9e7b6, gds a64d2824e3b8, extracted b49319e6c097, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: ci corners, 0-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sg13g2

**Verdict: FAIL** on the extracted block (ci corner set, 0-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 376.9 um^2 (shifter 145.0, driver 231.8). Extraction: 29 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.51 | 1.96 | 0.45 | 3 ns | 3.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.51 | 1.96 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.38 | 3.14 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.06 | 1.34 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.44 | 1.87 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.2 | 1.53 | 0.33 | 6 ns | 6.0 | PASS |
| trf | tt_27C_L1_H1 | 0.724 | 0.727 | 0.0037 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 1.14 | 1.14 | 0.0069 | 1 ns | 1.0 | FAIL |
| trf | ff_-40C_L1.1_H1.1 | 0.543 | 0.547 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.643 | 0.647 | 0.0041 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.61 | 0.615 | 0.0047 | 1 ns | 1.0 | PASS |
| duty | tt_27C_L1_H1 | 3.84 | 5.64 | 1.8 | 5 % | 5.0 | FAIL |
| duty | ss_125C_L0.9_H0.9 | 6.06 | 9.05 | 3 | 5 % | 5.0 | FAIL |
| duty | ff_-40C_L1.1_H1.1 | 2.68 | 3.82 | 1.1 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 3.77 | 5.35 | 1.6 | 5 % | 5.0 | FAIL |
| duty | ff_27C_L1.1_H1.1 | 3.1 | 4.45 | 1.3 | 5 % | 5.0 | PASS |
| istatic | tt_27C_L1_H1 | 0.0358 | 0.0358 | 2e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00309 | 0.00312 | 2.7e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.433 | 0.433 | 2.2e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.11 | 0.11 | 2.2e-05 | 10 nA | 10.0 | PASS |
| energy | tt_27C_L1_H1 | 25.1 | 25.8 | 0.7 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25.1 | 25.8 | 0.71 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 25.3 | 26 | 0.7 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.1 | 25.8 | 0.69 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 25.3 | 26 | 0.71 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.2 | 20.8 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 30.7 | 31.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 30.6 | 31.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 30.7 | 31.6 | | | 30.0 | info |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -6.7e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -5.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -4.8e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -5.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -6.1e-11 | 90 % | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00023 | 0.00023 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 4.58 | 7.019 | 1.53 |
| OUT | 6.70 | 11.89 | 1.77 |
| VDDH | 11.24 | 22.48 | 2 |
| VDDL | 0.52 | 0.7629 | 1.48 |
| VSS | 12.39 | 31.62 | 2.55 |
| INB (a_306_195#) | 5.11 | 5.112 | 1 |
| Q (a_1018_1463#) | 4.35 | 4.388 | 1.01 |
| QB (a_950_1555#) | 5.76 | 5.806 | 1.01 |
| d1 (a_2654_2023#) | 5.19 | 5.196 | 1 |
| d2 (a_3026_1827#) | 10.16 | 10.18 | 1 |

RC netlist at typical (information, 210 resistors): tpd 1.97 ns (C only 1.96), energy 25.9 pJ (C only 25.8).

## Output strap

Not measured: layout sg13g2: the generator reports no OUT strap (Built.extra['strap'])

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology cross_coupled --corners ci --mc 0`
