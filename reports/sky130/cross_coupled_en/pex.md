<!-- zapshift stamp bcc42b4ea44c68be  2026-12-16T22:20:13+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): record f0857abf0110, kit 60802430a1c6, spec 67936866aa16, template:blocks/cross_coupled_en.spice.j2 e2c066602412, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 8c59a6d975bd, extracted bc6b89255a96, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled_en on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches (ci corners, no Monte Carlo; blank at the other corners).

Block 443.2 um^2 (shifter 158.7, driver 284.5), utilisation 32 %. Extraction: 42 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.57 | 2.09 | 0.52 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 2.09 sigma 0.014 worst 2.12 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | n/a | 1.95 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | n/a | 2.28 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | n/a | 1.73 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | n/a | 2.03 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.57 | 2.09 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | n/a | 2.41 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | n/a | 1.88 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | n/a | 2.16 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | n/a | 2.38 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | n/a | 2.74 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | n/a | 2.13 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | n/a | 2.47 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | n/a | 2.23 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | n/a | 2.66 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | n/a | 1.95 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | n/a | 2.35 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | n/a | 2.38 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | n/a | 2.78 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | n/a | 2.11 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | n/a | 2.44 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | n/a | 2.62 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.36 | 3.05 | 0.7 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | n/a | 2.36 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | n/a | 2.77 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | n/a | 1.72 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | n/a | 1.98 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.17 | 1.55 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | n/a | 1.76 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | n/a | 1.87 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | n/a | 2.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.31 | 1.68 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | n/a | 1.94 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | n/a | 2.2 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | n/a | 2.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | n/a | 1.98 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | n/a | 2.25 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | n/a | 1.92 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | n/a | 2.3 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | n/a | 1.71 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.66 | 2.29 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | n/a | 2.13 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | n/a | 2.57 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | n/a | 1.87 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | n/a | 2.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | n/a | 2.48 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | n/a | 2.91 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | n/a | 2.2 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | n/a | 2.78 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | n/a | 2.04 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.73 | 2.46 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | n/a | 1.79 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | n/a | 2.2 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | n/a | 2.14 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | n/a | 2.49 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | n/a | 1.9 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | n/a | 2.2 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | n/a | 2.33 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | n/a | 2.66 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | n/a | 2.09 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | n/a | 2.33 | n/a | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | n/a | 0.548 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | n/a | 0.613 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | n/a | 0.501 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | n/a | 0.501 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.619 | 0.652 | 0.032 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | n/a | 0.727 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | n/a | 0.596 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | n/a | 0.596 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | n/a | 0.8 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | n/a | 0.887 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | n/a | 0.735 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | n/a | 0.736 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | n/a | 0.581 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | n/a | 0.654 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | n/a | 0.528 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | n/a | 0.529 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | n/a | 0.691 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | n/a | 0.775 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | n/a | 0.629 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | n/a | 0.63 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | n/a | 0.846 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.893 | 0.943 | 0.05 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | n/a | 0.775 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | n/a | 0.518 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | n/a | 0.576 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.458 | 0.475 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | n/a | 0.476 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | n/a | 0.615 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | n/a | 0.683 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.538 | 0.565 | 0.028 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | n/a | 0.566 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | n/a | 0.757 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | n/a | 0.835 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | n/a | 0.699 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | n/a | 0.7 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | n/a | 0.534 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | n/a | 0.585 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | n/a | 0.502 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.5 | 0.502 | 0.0023 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | n/a | 0.629 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | n/a | 0.698 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | n/a | 0.584 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | n/a | 0.584 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | n/a | 0.784 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | n/a | 0.859 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | n/a | 0.733 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | n/a | 0.733 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | n/a | 0.573 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.62 | 0.649 | 0.029 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | n/a | 0.52 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | n/a | 0.52 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | n/a | 0.679 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | n/a | 0.764 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | n/a | 0.828 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | n/a | 0.923 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | n/a | 0.757 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | n/a | 0.757 | n/a | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | n/a | 0.838 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | n/a | 0.788 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | n/a | 0.85 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | n/a | 0.479 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.0241 | 0.291 | 0.27 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | n/a | 0.072 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | n/a | 0.403 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | n/a | 0.214 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | n/a | 0.329 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | n/a | 0.642 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | n/a | 0.145 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | n/a | 0.954 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | n/a | 1.27 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | n/a | 1.31 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | n/a | 1.22 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | n/a | 0.764 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | n/a | 0.67 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | n/a | 0.471 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | n/a | 0.755 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | n/a | 0.0451 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | n/a | 0.0235 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.569 | 0.303 | -0.27 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | n/a | 0.198 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | n/a | 0.836 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | n/a | 0.433 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | n/a | 0.308 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.224 | 0.493 | 0.27 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | n/a | 0.159 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | n/a | 0.0758 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | n/a | 0.322 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.0938 | 0.0625 | -0.031 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | n/a | 0.445 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | n/a | 0.688 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | n/a | 1.01 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | n/a | 0.485 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | n/a | 1.16 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | n/a | 0.278 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | n/a | 0.367 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | n/a | 0.514 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.15 | 1.61 | 0.46 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | n/a | 0.192 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | n/a | 0.875 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | n/a | 0.109 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | n/a | 2.01 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | n/a | 0.708 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | n/a | 1.34 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | n/a | 0.384 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | n/a | 2.37 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | n/a | 1.44 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.759 | 1.92 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | n/a | 1.22 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | n/a | 2 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | n/a | 0.718 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | n/a | 0.826 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | n/a | 0.674 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | n/a | 0.919 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | n/a | 0.0728 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | n/a | 0.215 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | n/a | 0.0305 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | n/a | 0.159 | n/a | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 0.274 sigma 0.128 worst 0.524 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.41 | 0.463 | 0.053 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | n/a | 0.396 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | n/a | 0.784 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | n/a | 0.379 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | n/a | 0.121 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0365 | 0.192 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | n/a | 0.135 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | n/a | 0.18 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | n/a | 4.69 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | n/a | 3.1 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 6.87 | 7 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | n/a | 3.11 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | n/a | 1.94 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | n/a | 1.39 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | n/a | 2.72 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.3 | 1.47 | 0.18 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | n/a | 0.491 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.251 | 0.45 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | n/a | 0.562 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | n/a | 0.538 | n/a | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | n/a | 27.9 | n/a | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 27.1 | 28.2 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | n/a | 28.7 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | n/a | 27.7 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | n/a | 28 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 27.3 | 28.4 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 27 | 28.1 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 27.3 | 28.5 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | n/a | 29 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.9 | 28 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | n/a | 28.3 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | n/a | 28.8 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.8 | 27.9 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | n/a | 28.1 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | n/a | 28.6 | n/a | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | n/a | 22.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | n/a | 34.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | n/a | 34.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | n/a | 22.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | n/a | 34.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | n/a | 34.5 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | n/a | 23 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | n/a | 35.1 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | n/a | 35.2 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | n/a | 22.3 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | n/a | 33.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | n/a | 34 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | n/a | 22.5 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | n/a | 34.2 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | n/a | 34.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.9 | 22.8 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | n/a | 34.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | n/a | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | n/a | 22.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | n/a | 34.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | n/a | 22.8 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 33.3 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | n/a | 34.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | n/a | 23.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | n/a | 35.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | n/a | 35.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | n/a | 22.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | n/a | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | n/a | 22.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | n/a | 34.6 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | n/a | 34.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | n/a | 23.1 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | n/a | 35.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | n/a | 35.4 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | n/a | 34 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | n/a | 34.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | n/a | 22.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | n/a | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | n/a | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | n/a | 22.9 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | n/a | 35 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | n/a | 35.1 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -2.5e-08 | 90 % | (text) | PASS |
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
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean n/a sigma n/a | mean 100 sigma 7.44e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00018 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.0002 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | n/a | 94.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H0.9 | n/a | 85.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H1.1 | n/a | 85.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1_H1 | 92.7 | 94.5 | 1.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H0.9 | n/a | 85.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H1.1 | n/a | 85.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1_H1 | n/a | 94.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H0.9 | n/a | 85.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 | n/a | 103 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H1.1 | n/a | 85.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1_H1 | n/a | 95.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H0.9 | n/a | 86.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H1.1 | n/a | 86.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1_H1 | n/a | 95.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H0.9 | n/a | 86 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H1.1 | n/a | 86 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1_H1 | n/a | 94.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H0.9 | 83.5 | 85.6 | 2.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H1.1 | n/a | 85.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1_H1 | n/a | 94.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H0.9 | n/a | 85.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 | 102 | 103 | 1.2 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H1.1 | n/a | 85.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1_H1 | n/a | 94 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H0.9 | n/a | 85 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 | 102 | 103 | 1.2 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H1.1 | n/a | 85 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1_H1 | n/a | 93.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H0.9 | n/a | 84.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 | n/a | 103 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H1.1 | n/a | 84.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1_H1 | n/a | 94.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H0.9 | n/a | 85.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 | n/a | 103 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H1.1 | 84.6 | 85.4 | 0.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1_H1 | n/a | 94.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H0.9 | n/a | 85.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 | n/a | 103 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H1.1 | n/a | 85.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1_H1 | n/a | 94 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H0.9 | n/a | 85 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 | n/a | 103 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H1.1 | n/a | 85 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1_H1 | n/a | 95.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H0.9 | 83.8 | 86.1 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H1.1 | n/a | 86.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1_H1 | n/a | 94.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H0.9 | n/a | 85.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H1.1 | n/a | 85.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1_H1 | n/a | 94.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H0.9 | n/a | 85.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H1.1 | n/a | 85.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| ten_typ | tt_27C_L1_H1 | 1.58 | 2.13 | 0.54 | 3 ns | (text) | PASS |
| ten_worst | tt_-40C_L1_H1 | n/a | 1.99 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H0.9 | n/a | 2.33 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L1.1_H1.1 | n/a | 1.77 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H1.1 | n/a | 2.07 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1_H1 | 1.58 | 2.13 | 0.54 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H0.9 | n/a | 2.45 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1.1_H1.1 | n/a | 1.91 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H1.1 | n/a | 2.17 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1_H1 | n/a | 2.39 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H0.9 | n/a | 2.75 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1.1_H1.1 | n/a | 2.14 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H1.1 | n/a | 2.48 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1_H1 | n/a | 2.28 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H0.9 | n/a | 2.72 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1.1_H1.1 | n/a | 1.99 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H1.1 | n/a | 2.41 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1_H1 | n/a | 2.42 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H0.9 | n/a | 2.83 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1.1_H1.1 | n/a | 2.15 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H1.1 | n/a | 2.49 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1_H1 | n/a | 2.65 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H0.9 | 2.37 | 3.07 | 0.7 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1.1_H1.1 | n/a | 2.38 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H1.1 | n/a | 2.78 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1_H1 | n/a | 1.75 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H0.9 | n/a | 2.01 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1.1_H1.1 | 1.18 | 1.57 | 0.39 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H1.1 | n/a | 1.8 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1_H1 | n/a | 1.88 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H0.9 | n/a | 2.18 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1.1_H1.1 | 1.31 | 1.7 | 0.39 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H1.1 | n/a | 1.95 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1_H1 | n/a | 2.21 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H0.9 | n/a | 2.51 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1.1_H1.1 | n/a | 1.99 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H1.1 | n/a | 2.26 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1_H1 | n/a | 1.95 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H0.9 | n/a | 2.31 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1.1_H1.1 | n/a | 1.74 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H1.1 | 1.67 | 2.3 | 0.64 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1_H1 | n/a | 2.14 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H0.9 | n/a | 2.58 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1.1_H1.1 | n/a | 1.9 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H1.1 | n/a | 2.51 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1_H1 | n/a | 2.5 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H0.9 | n/a | 2.93 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1.1_H1.1 | n/a | 2.21 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H1.1 | n/a | 2.79 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1_H1 | n/a | 2.1 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H0.9 | 1.75 | 2.54 | 0.78 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1.1_H1.1 | n/a | 1.84 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H1.1 | n/a | 2.28 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1_H1 | n/a | 2.18 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H0.9 | n/a | 2.55 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1.1_H1.1 | n/a | 1.94 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H1.1 | n/a | 2.26 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1_H1 | n/a | 2.34 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H0.9 | n/a | 2.67 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1.1_H1.1 | n/a | 2.12 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H1.1 | n/a | 2.34 | n/a | 6 ns | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.34 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.34 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.853 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.853 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.96 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.978 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.978 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.34 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.46 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.46 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.52 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.916 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.917 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.19 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.788 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.877 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.986 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.1 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.1 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.802 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.801 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.878 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.986 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 1.01 | 1.05 | 0.038 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 1.01 | 1.05 | 0.039 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.04 | 1.13 | 0.083 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.07 | 1.23 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.07 | 1.23 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.26 | 0.23 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.733 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.732 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.781 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.775 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.775 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.842 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.19 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.36 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.36 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.38 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.762 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.762 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.859 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.854 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.854 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.923 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.963 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.963 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.605 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.606 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.716 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.705 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.705 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.775 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.955 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.621 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.619 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.718 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.705 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.705 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.775 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.98 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.98 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.991 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.532 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.532 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.567 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.621 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.621 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.662 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.34 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.621 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.683 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.683 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.721 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.907 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.907 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.522 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.558 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.558 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.612 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.914 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.912 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.462 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.462 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.524 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.558 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.558 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.612 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.23 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.4 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.909 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.91 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.42 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.41 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.56 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.56 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.58 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.28 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.28 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.776 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.776 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.944 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.968 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.968 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.28 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.28 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.774 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.774 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.944 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.968 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.968 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.807 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.807 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.86 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.856 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.856 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.938 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.46 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.46 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.46 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.89 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.89 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.947 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.956 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.956 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.665 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.665 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.788 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.785 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.785 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.863 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.661 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.661 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.789 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.785 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.785 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.863 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.1 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.575 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.575 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.771 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.05 | 1.16 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.05 | 1.16 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.08 | 1.17 | 0.092 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.09 | 1.43 | 0.34 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.09 | 1.43 | 0.34 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.13 | 1.43 | 0.3 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.691 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.796 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.796 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.842 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.981 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.981 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.952 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.507 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.506 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.579 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.647 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.647 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.98 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.98 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.946 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.505 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.505 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.582 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.647 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.647 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.23 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.886 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.895 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.895 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.987 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.36 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.88 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.88 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.978 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.99 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.99 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.866 | 1.04 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.866 | 1.04 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.872 | 1 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.937 | 1.12 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.765 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.765 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.81 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.821 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.821 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.905 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.994 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.765 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.765 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.811 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.821 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.821 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.905 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.01 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.633 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.633 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.702 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.698 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.698 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.3 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.3 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.723 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.724 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.771 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.768 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.768 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.826 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.851 | 0.93 | 0.078 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.851 | 0.93 | 0.079 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.82 | 0.914 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.936 | 1.05 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.576 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.575 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.644 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.645 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.645 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.696 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.921 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.921 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.931 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.591 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.59 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.645 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.645 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.645 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.696 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.934 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.934 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.921 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.477 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.477 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.509 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.537 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.537 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.571 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.521 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.521 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.556 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.574 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.574 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.621 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.825 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.825 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.856 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.469 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.826 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.826 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.858 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.47 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.21 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.19 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.38 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.89 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.89 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.934 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.934 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.32 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.45 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.26 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.24 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.696 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.696 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.933 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.881 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.881 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.907 | 0.998 | 0.091 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.907 | 0.998 | 0.091 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.969 | 1.15 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.973 | 1.24 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.695 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.695 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.933 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.881 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.881 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.33 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.26 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.883 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.814 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.814 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 1.03 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.51 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.899 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.899 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.973 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.902 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.902 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.972 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.971 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.727 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.727 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.809 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.949 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.978 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.977 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.15 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.726 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.726 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.809 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.949 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.51 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.51 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.53 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.858 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.858 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.92 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.995 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.995 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.3 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.3 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.31 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.65 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.65 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.65 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.951 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.951 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.794 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.794 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.841 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.87 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.87 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.966 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.07 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.795 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.795 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.842 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.87 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.87 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.966 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.2 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.817 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.817 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.874 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.822 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.822 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.824 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.21 | 1.29 | 0.085 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.21 | 1.29 | 0.086 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.17 | 1.34 | 0.17 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.24 | 1.31 | 0.071 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.24 | 1.31 | 0.071 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.24 | 1.31 | 0.069 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.921 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.921 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.961 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.906 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.906 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.907 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.749 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.749 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.754 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.754 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.749 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.749 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.803 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.754 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.754 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.586 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.586 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.586 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.586 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 1.16 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.12 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.641 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.641 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.641 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.641 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.641 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.64 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.937 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.935 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.991 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.541 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.542 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.542 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.956 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.955 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.989 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.936 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.542 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.542 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.54 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.82 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.819 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.827 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.79 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.297 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.908 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.909 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.911 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.864 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.864 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.864 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.319 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.319 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.75 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.752 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.763 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.277 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.756 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.758 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.762 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.729 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.277 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.277 | n/a | 10 % | (text) | PASS |
| istatic_en | tt_27C_L1_H1 | 0.412 | 0.497 | 0.084 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H0.9 | n/a | 0.387 | n/a | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L1.1_H1.1 | n/a | 0.704 | n/a | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H1.1 | n/a | 0.433 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1_H1 | n/a | 0.157 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H0.9 | 0.0388 | 0.175 | 0.14 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1.1_H1.1 | n/a | 0.214 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H1.1 | n/a | 0.209 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1_H1 | n/a | 4.7 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H0.9 | n/a | 3.11 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1.1_H1.1 | 6.88 | 6.96 | 0.081 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H1.1 | n/a | 3.07 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1_H1 | n/a | 2.01 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H0.9 | n/a | 1.48 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1.1_H1.1 | n/a | 2.68 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H1.1 | 1.3 | 1.5 | 0.2 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1_H1 | n/a | 0.491 | n/a | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H0.9 | 0.251 | 0.45 | 0.2 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1.1_H1.1 | n/a | 0.562 | n/a | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H1.1 | n/a | 0.538 | n/a | 10 nA | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 2.88 | 5.074 | 1.76 |
| OUT | 32.38 | 57.72 | 1.78 |
| VDDH | 60.56 | 92.42 | 1.53 |
| VDDL | 3.34 | 4.946 | 1.48 |
| VSS | 51.60 | 115.4 | 2.24 |
| A (a_167_185#) | 7.39 | 7.407 | 1 |
| AB (a_579_185#) | 5.28 | 5.293 | 1 |
| EN | 3.13 | 5.626 | 1.8 |
| NA (a_741_152#) | 3.61 | 3.612 | 1 |
| Q (a_1773_1507#) | 4.08 | 4.122 | 1.01 |
| QB (a_1373_1410#) | 6.32 | 6.359 | 1.01 |
| d1 (a_2351_783#) | 7.46 | 7.509 | 1.01 |
| d2 (a_2677_283#) | 25.28 | 25.46 | 1.01 |

RC netlist at typical (information, 241 resistors): tpd 2.19 ns (C only 2.09), energy 28.4 pJ (C only 28.2).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.96 um between its ends. Extracted by Magic: **46.4 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.37 sq): 46.4 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology cross_coupled_en --corners full --mc 40`
