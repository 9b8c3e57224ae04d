<!-- zapshift stamp 4c27d1ebc283353e  2026-12-16T22:11:55+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): record 63455055f5f5, kit 80d9a82cf267, spec 67936866aa16, kit_base:sky130.yaml 60802430a1c6, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 4cf7f2a2045f, extracted c1224ae40aad, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sky130_5v

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches (ci corners, no Monte Carlo; blank at the other corners).

Block 344.8 um^2 (shifter 111.1, driver 233.6), utilisation 34 %. Extraction: 37 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.03 | 1.41 | 0.38 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 1.41 sigma 0.00827 worst 1.42 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | n/a | 1.27 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | n/a | 1.45 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | n/a | 1.15 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | n/a | 1.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.03 | 1.41 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | n/a | 1.59 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | n/a | 1.28 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | n/a | 1.3 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | n/a | 1.6 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | n/a | 1.79 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | n/a | 1.46 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | n/a | 1.49 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | n/a | 1.4 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | n/a | 1.62 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | n/a | 1.24 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | n/a | 1.28 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | n/a | 1.55 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | n/a | 1.78 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | n/a | 1.39 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | n/a | 1.42 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | n/a | 1.76 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.43 | 1.98 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | n/a | 1.59 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | n/a | 1.63 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | n/a | 1.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | n/a | 1.32 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.797 | 1.07 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | n/a | 1.1 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | n/a | 1.3 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | n/a | 1.45 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 0.888 | 1.19 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | n/a | 1.22 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | n/a | 1.48 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | n/a | 1.63 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | n/a | 1.36 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | n/a | 1.39 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | n/a | 1.25 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | n/a | 1.41 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | n/a | 1.13 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1 | 1.3 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | n/a | 1.39 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | n/a | 1.56 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | n/a | 1.26 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | n/a | 1.36 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | n/a | 1.59 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | n/a | 1.77 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | n/a | 1.45 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | n/a | 1.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | n/a | 1.3 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.07 | 1.51 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | n/a | 1.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | n/a | 1.19 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | n/a | 1.44 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | n/a | 1.64 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | n/a | 1.29 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | n/a | 1.31 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | n/a | 1.62 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | n/a | 1.82 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | n/a | 1.47 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | n/a | 1.5 | n/a | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | n/a | 0.527 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | n/a | 0.548 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | n/a | 0.511 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | n/a | 0.511 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.608 | 0.604 | -0.0031 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | n/a | 0.631 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | n/a | 0.585 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | n/a | 0.585 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | n/a | 0.745 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | n/a | 0.781 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | n/a | 0.718 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | n/a | 0.718 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | n/a | 0.544 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | n/a | 0.567 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | n/a | 0.527 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | n/a | 0.527 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | n/a | 0.626 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | n/a | 0.655 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | n/a | 0.604 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | n/a | 0.604 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.816 | 0.814 | -0.0024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | n/a | 0.744 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | n/a | 0.744 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | n/a | 0.511 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | n/a | 0.53 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.496 | 0.496 | 0.00054 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | n/a | 0.497 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | n/a | 0.584 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | n/a | 0.608 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.568 | 0.566 | -0.0022 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | n/a | 0.566 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | n/a | 0.717 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | n/a | 0.75 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | n/a | 0.693 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | n/a | 0.693 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | n/a | 0.543 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | n/a | 0.567 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | n/a | 0.525 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.527 | 0.525 | -0.002 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | n/a | 0.623 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | n/a | 0.652 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | n/a | 0.601 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | n/a | 0.601 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | n/a | 0.769 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | n/a | 0.809 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | n/a | 0.738 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | n/a | 0.739 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | n/a | 0.513 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.533 | 0.532 | -0.0014 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | n/a | 0.499 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | n/a | 0.499 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | n/a | 0.587 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | n/a | 0.611 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | n/a | 0.57 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | n/a | 0.57 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | n/a | 0.723 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | n/a | 0.756 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | n/a | 0.699 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | n/a | 0.699 | n/a | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | n/a | 1.42 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | n/a | 1.71 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | n/a | 1.2 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | n/a | 0.293 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.645 | 1.62 | 0.98 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | n/a | 1.95 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | n/a | 1.38 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | n/a | 0.542 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | n/a | 1.75 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | n/a | 2.08 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | n/a | 1.5 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | n/a | 0.714 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | n/a | 1.67 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | n/a | 2.04 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | n/a | 1.4 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | n/a | 0.187 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | n/a | 1.92 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | n/a | 2.32 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | n/a | 1.61 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | n/a | 0.526 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | n/a | 2.08 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.11 | 2.5 | 1.4 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | n/a | 1.76 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | n/a | 0.78 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | n/a | 1.24 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | n/a | 1.47 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.385 | 1.08 | 0.69 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | n/a | 0.363 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | n/a | 1.42 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | n/a | 1.67 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.468 | 1.23 | 0.76 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | n/a | 0.556 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | n/a | 1.52 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | n/a | 1.78 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | n/a | 1.33 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | n/a | 0.677 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | n/a | 1.03 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | n/a | 1.02 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | n/a | 0.958 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.727 | 0.638 | -0.089 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | n/a | 1.23 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | n/a | 1.3 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | n/a | 1.12 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | n/a | 0.275 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | n/a | 1.36 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | n/a | 1.48 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | n/a | 1.22 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | n/a | 0.0185 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | n/a | 1.75 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.03 | 2.26 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | n/a | 1.42 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | n/a | 0.75 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | n/a | 1.96 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | n/a | 2.49 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | n/a | 1.62 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | n/a | 1.01 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | n/a | 2.1 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | n/a | 2.59 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | n/a | 1.75 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | n/a | 1.18 | n/a | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 1.62 sigma 0.0477 worst 1.71 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.518 | 0.576 | 0.058 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | n/a | 0.385 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | n/a | 0.806 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | n/a | 0.555 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | n/a | 0.217 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.064 | 0.21 | 0.15 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | n/a | 0.478 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | n/a | 0.541 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | n/a | 4.89 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | n/a | 3.24 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.18 | 7.43 | 0.26 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | n/a | 3.4 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | n/a | 1.93 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | n/a | 1.35 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | n/a | 2.67 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.53 | 1.46 | -0.072 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | n/a | 0.758 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.372 | 0.592 | 0.22 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | n/a | 0.974 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | n/a | 0.896 | n/a | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | n/a | 62.4 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 60.2 | 62.7 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | n/a | 63.1 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | n/a | 62.1 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | n/a | 62.3 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 60.4 | 62.8 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 60.3 | 62.8 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 60.5 | 63 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | n/a | 63.5 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 60.1 | 62.5 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | n/a | 62.8 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | n/a | 63.2 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 59.9 | 62.4 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | n/a | 62.6 | n/a | 68.9 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | n/a | 63.1 | n/a | 68.9 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | n/a | 50.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | n/a | 76.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | n/a | 76.7 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | n/a | 50.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | n/a | 76.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | n/a | 76.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | n/a | 50.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | n/a | 77.1 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | n/a | 77.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | n/a | 49.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | n/a | 75.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | n/a | 76.3 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | n/a | 50.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | n/a | 76.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | n/a | 76.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 48.6 | 50.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | n/a | 76.6 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | n/a | 76.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | n/a | 50.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 73.4 | 76.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | n/a | 77.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | n/a | 50.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 73.7 | 77.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | n/a | 77.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | n/a | 51 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | n/a | 77.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | n/a | 77.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | n/a | 50.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | n/a | 76.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 73.5 | 77.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | n/a | 50.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | n/a | 76.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | n/a | 77.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | n/a | 50.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | n/a | 77.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | n/a | 77.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 48.3 | 50.1 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | n/a | 76.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | n/a | 76.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | n/a | 50.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | n/a | 76.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | n/a | 76.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | n/a | 50.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | n/a | 77.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | n/a | 77.2 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -3.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -3.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean n/a sigma n/a | mean 97.1 sigma 15.8 worst 0.00255 | | 90 % | (text) | yield 98 % FAIL |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00017 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.0002 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | n/a | 104 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | n/a | 94.8 | n/a | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | n/a | 114 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | n/a | 113 | n/a | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 103 | 103 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | n/a | 93.7 | n/a | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | n/a | 91 | n/a | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | n/a | 110 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | n/a | 109 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | n/a | 105 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | n/a | 95.2 | n/a | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | n/a | 114 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | n/a | 113 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | n/a | 103 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | n/a | 93.8 | n/a | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 90.8 | 90.9 | 0.1 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | n/a | 110 | n/a | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | n/a | 109 | n/a | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | n/a | 104 | n/a | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | n/a | 94.5 | n/a | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 113 | 114 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | n/a | 113 | n/a | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | n/a | 103 | n/a | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | n/a | 93.6 | n/a | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | n/a | 91.1 | n/a | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | n/a | 110 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | n/a | 109 | n/a | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | n/a | 105 | n/a | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | n/a | 95.3 | n/a | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | n/a | 114 | n/a | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 113 | 113 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | n/a | 103 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | n/a | 93.8 | n/a | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | n/a | 90.9 | n/a | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | n/a | 110 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | n/a | 109 | n/a | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | n/a | 104 | n/a | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 93.6 | 94 | 0.4 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | n/a | 113 | n/a | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | n/a | 103 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | n/a | 93.2 | n/a | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | n/a | 112 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | n/a | 91 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | n/a | 110 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | n/a | 109 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 101 | n/a | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 106 | n/a | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 101 | n/a | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 107 | n/a | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.24 | 5.246 | 1.62 |
| OUT | 27.40 | 47.86 | 1.75 |
| VDDH | 49.29 | 77.39 | 1.57 |
| VDDL | 1.33 | 1.894 | 1.42 |
| VSS | 40.26 | 91.63 | 2.28 |
| INB (a_167_185#) | 3.57 | 3.586 | 1 |
| X (a_495_1434#) | 3.09 | 3.117 | 1.01 |
| Y (a_219_1434#) | 4.81 | 4.808 | 1 |
| Z (a_595_1531#) | 4.89 | 4.926 | 1.01 |
| ZB (a_1047_1434#) | 4.27 | 4.289 | 1 |
| d1 (a_1755_807#) | 5.92 | 5.95 | 1 |
| d2 (a_2031_487#) | 21.09 | 21.21 | 1.01 |

RC netlist at typical (information, 224 resistors): tpd 1.45 ns (C only 1.41), energy 63.1 pJ (C only 62.7).

## Output strap

Not measured: /work/fc/stackup/sky130_5v.xml: stackup file not found (write it with 'python -m zapshift stackup')

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130_5v --topology wilson --corners full --mc 40`
