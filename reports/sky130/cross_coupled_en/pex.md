<!-- zapshift stamp b21104decd3f5ed1  2026-12-16T19:10:13+00:00  git 56d96842ac8b+dirty
     inputs (sha256): record f0857abf0110, kit bdbbb1dee7e6, spec 67936866aa16, template:blocks/cross_coupled_en.spice.j2 e2c066602412, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 8c59a6d975bd, extracted 9ba3b98d6273, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled_en on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 443.2 um^2 (shifter 158.7, driver 284.5), utilisation 32 %. Extraction: 42 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.57 | 2.09 | 0.52 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.58 sigma 0.0106 | mean 2.09 sigma 0.014 worst 2.12 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.43 | 1.95 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.64 | 2.28 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.29 | 1.73 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.45 | 2.03 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.57 | 2.09 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.83 | 2.41 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.42 | 1.88 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.61 | 2.16 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.88 | 2.38 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 2.14 | 2.74 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.69 | 2.13 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.89 | 2.47 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.61 | 2.23 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.88 | 2.66 | 0.79 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.43 | 1.95 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.65 | 2.35 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.76 | 2.38 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 2.03 | 2.78 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.58 | 2.11 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.8 | 2.44 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 2.04 | 2.62 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.36 | 3.05 | 0.7 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.82 | 2.36 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 2.09 | 2.77 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.29 | 1.72 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.46 | 1.98 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.17 | 1.55 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.29 | 1.76 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.46 | 1.87 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.68 | 2.17 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.31 | 1.68 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.47 | 1.94 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.75 | 2.2 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.98 | 2.5 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.58 | 1.98 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.74 | 2.25 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.43 | 1.92 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.71 | 2.3 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.29 | 1.71 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.66 | 2.29 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.63 | 2.13 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.94 | 2.57 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.43 | 1.87 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.83 | 2.5 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.94 | 2.48 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 2.24 | 2.91 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.73 | 2.2 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 2.08 | 2.78 | 0.7 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.47 | 2.04 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.73 | 2.46 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.31 | 1.79 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.54 | 2.2 | 0.66 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.58 | 2.14 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.81 | 2.49 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.43 | 1.9 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.59 | 2.2 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.85 | 2.33 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 2.1 | 2.66 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.67 | 2.09 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.81 | 2.33 | 0.52 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.524 | 0.548 | 0.024 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.584 | 0.613 | 0.029 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.48 | 0.501 | 0.021 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.48 | 0.501 | 0.021 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.619 | 0.652 | 0.033 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.688 | 0.727 | 0.039 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.567 | 0.596 | 0.028 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.568 | 0.596 | 0.029 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.759 | 0.8 | 0.042 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.838 | 0.887 | 0.049 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.701 | 0.735 | 0.034 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.701 | 0.736 | 0.036 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.555 | 0.581 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.624 | 0.654 | 0.03 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.507 | 0.528 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.507 | 0.529 | 0.022 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.657 | 0.691 | 0.034 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.734 | 0.775 | 0.041 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.6 | 0.629 | 0.029 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.6 | 0.63 | 0.029 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.804 | 0.846 | 0.042 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.892 | 0.943 | 0.05 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.738 | 0.774 | 0.036 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.738 | 0.775 | 0.037 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.494 | 0.518 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.548 | 0.576 | 0.028 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.458 | 0.475 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.458 | 0.476 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.583 | 0.615 | 0.032 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.645 | 0.683 | 0.038 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.537 | 0.565 | 0.028 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.537 | 0.566 | 0.029 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.716 | 0.757 | 0.041 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.787 | 0.835 | 0.048 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.67 | 0.699 | 0.029 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.67 | 0.7 | 0.03 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.53 | 0.534 | 0.0033 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.573 | 0.585 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.5 | 0.502 | 0.0024 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.5 | 0.502 | 0.0024 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.619 | 0.629 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.671 | 0.698 | 0.027 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.581 | 0.584 | 0.0027 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.581 | 0.584 | 0.0026 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.78 | 0.784 | 0.004 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.846 | 0.859 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.731 | 0.733 | 0.0021 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.731 | 0.733 | 0.0021 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.549 | 0.573 | 0.024 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.62 | 0.649 | 0.029 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.499 | 0.52 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.499 | 0.52 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.646 | 0.679 | 0.033 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.725 | 0.764 | 0.04 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.588 | 0.617 | 0.029 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.588 | 0.617 | 0.029 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.785 | 0.828 | 0.043 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.873 | 0.923 | 0.05 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.72 | 0.757 | 0.037 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.72 | 0.757 | 0.037 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.372 | 0.838 | 0.47 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.217 | 0.788 | 0.57 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.452 | 0.85 | 0.4 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.148 | 0.479 | 0.33 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.021 | 0.291 | 0.27 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.268 | 0.072 | -0.2 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.118 | 0.403 | 0.28 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.314 | 0.214 | -0.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.467 | 0.329 | -0.14 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.752 | 0.642 | -0.11 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.289 | 0.145 | -0.14 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.822 | 0.954 | 0.13 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.622 | 1.27 | 0.64 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.492 | 1.31 | 0.82 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.68 | 1.22 | 0.54 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.28 | 0.764 | 0.48 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.201 | 0.67 | 0.47 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.0544 | 0.471 | 0.42 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.334 | 0.755 | 0.42 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.238 | 0.0451 | -0.19 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.265 | 0.0235 | -0.24 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.568 | 0.303 | -0.26 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.0877 | 0.198 | 0.11 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.768 | 0.836 | 0.068 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.133 | 0.433 | 0.3 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.0443 | 0.308 | 0.26 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.231 | 0.493 | 0.26 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.0191 | 0.159 | 0.14 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.237 | 0.0758 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.484 | 0.322 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.0897 | 0.0625 | -0.027 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.436 | 0.445 | 0.0085 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.671 | 0.688 | 0.017 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.953 | 1.01 | 0.057 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.486 | 0.485 | -0.0013 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.926 | 1.16 | 0.23 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.103 | 0.278 | 0.17 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.412 | 0.367 | -0.045 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.308 | 0.514 | 0.21 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.15 | 1.61 | 0.46 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.237 | 0.192 | -0.045 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.759 | 0.875 | 0.12 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.005 | 0.109 | 0.1 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.38 | 2.01 | 0.63 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.606 | 0.708 | 0.1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.06 | 1.34 | 0.28 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.36 | 0.384 | 0.025 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.6 | 2.37 | 0.77 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.64 | 1.44 | 0.8 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.764 | 1.92 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.604 | 1.22 | 0.62 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.986 | 2 | 1 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.146 | 0.718 | 0.57 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.065 | 0.826 | 0.76 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.211 | 0.674 | 0.46 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.295 | 0.919 | 0.62 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.403 | 0.0728 | -0.33 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.614 | 0.215 | -0.4 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.254 | 0.0305 | -0.22 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.419 | 0.159 | -0.26 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.0804 sigma 0.0563 | mean 0.274 sigma 0.128 worst 0.524 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.41 | 0.463 | 0.053 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.297 | 0.396 | 0.099 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.636 | 0.784 | 0.15 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.337 | 0.379 | 0.043 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.0992 | 0.121 | 0.021 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0936 | 0.192 | 0.099 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.117 | 0.135 | 0.019 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.0801 | 0.18 | 0.1 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.59 | 4.69 | 0.11 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 2.99 | 3.1 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 6.92 | 7 | 0.079 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.1 | 3.11 | 0.0068 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.89 | 1.94 | 0.055 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.35 | 1.39 | 0.044 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.55 | 2.72 | 0.17 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.33 | 1.47 | 0.14 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.335 | 0.491 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.293 | 0.45 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.357 | 0.562 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.367 | 0.538 | 0.17 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.9 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 27.1 | 28.2 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 27.5 | 28.7 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.7 | 27.7 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.9 | 28 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 27.3 | 28.4 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 27 | 28.1 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 27.3 | 28.5 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27.7 | 29 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.9 | 28 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 27.1 | 28.3 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 27.6 | 28.8 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.8 | 27.9 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 27 | 28.1 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 27.5 | 28.6 | 1.2 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32.8 | 34.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.8 | 22.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 33 | 34.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 33.1 | 34.5 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 22.1 | 23 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 33.6 | 35.1 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 33.6 | 35.2 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.6 | 22.3 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 32.6 | 33.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 32.7 | 34 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.7 | 22.5 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32.9 | 34.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.9 | 22.8 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 33.3 | 34.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 33.3 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 33 | 34.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.9 | 22.8 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 33.3 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 33.3 | 34.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 22.2 | 23.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 33.9 | 35.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 33.9 | 35.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.7 | 22.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 33.1 | 34.6 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 22.1 | 23.1 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 33.6 | 35.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 33.7 | 35.4 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.7 | 34 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.7 | 34.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 33 | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 22 | 22.9 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 33.5 | 35 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 33.5 | 35.1 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -5.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -9.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -9.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.53e-09 | mean 100 sigma 7.44e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00018 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 93 | 94.7 | 1.7 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 84.3 | 85.8 | 1.5 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 102 | 104 | 1.8 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 84.3 | 85.8 | 1.5 | 100 % | (text) | PASS |
| vstress | tt_27C_L1_H1 | 92.7 | 94.5 | 1.8 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 83.7 | 85.5 | 1.8 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 102 | 104 | 1.7 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 83.7 | 85.5 | 1.8 | 100 % | (text) | PASS |
| vstress | tt_125C_L1_H1 | 92.6 | 94.2 | 1.6 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 83.5 | 85.1 | 1.6 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 102 | 103 | 1.5 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 83.5 | 85.1 | 1.6 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1_H1 | 93.1 | 95.3 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 84.5 | 86.2 | 1.7 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 102 | 104 | 2.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 84.5 | 86.2 | 1.7 | 100 % | (text) | PASS |
| vstress | ss_27C_L1_H1 | 92.9 | 95.1 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 83.8 | 86 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 102 | 104 | 2.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 83.8 | 86 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_125C_L1_H1 | 92.6 | 94.7 | 2.1 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 83.6 | 85.6 | 2 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 102 | 104 | 2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 83.6 | 85.6 | 2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1_H1 | 92.9 | 94.2 | 1.3 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 84.1 | 85.2 | 1.1 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 102 | 103 | 1.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 84.1 | 85.2 | 1.1 | 100 % | (text) | PASS |
| vstress | ff_27C_L1_H1 | 92.8 | 94 | 1.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 83.8 | 85 | 1.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 102 | 103 | 1.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 83.7 | 85 | 1.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1_H1 | 92.8 | 93.6 | 0.8 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 83.6 | 84.5 | 0.9 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 102 | 103 | 0.9 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 83.6 | 84.5 | 0.9 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1_H1 | 93.3 | 94.4 | 1.1 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 84.7 | 85.4 | 0.7 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 102 | 103 | 1.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 84.7 | 85.4 | 0.7 | 100 % | (text) | PASS |
| vstress | sf_27C_L1_H1 | 93.1 | 94.2 | 1.1 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 84.1 | 85.1 | 1 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 102 | 103 | 1.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 84.1 | 85.1 | 1 | 100 % | (text) | PASS |
| vstress | sf_125C_L1_H1 | 93 | 94 | 1 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 83.8 | 85 | 1.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 102 | 103 | 1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 83.8 | 85 | 1.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1_H1 | 92.8 | 95.1 | 2.3 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 83.9 | 86.1 | 2.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 102 | 104 | 2.3 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 83.9 | 86.1 | 2.2 | 100 % | (text) | PASS |
| vstress | fs_27C_L1_H1 | 92.6 | 94.9 | 2.3 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 83.7 | 85.8 | 2.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 102 | 104 | 2.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 83.7 | 85.8 | 2.1 | 100 % | (text) | PASS |
| vstress | fs_125C_L1_H1 | 92.5 | 94.5 | 2 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 83.4 | 85.4 | 2 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 102 | 104 | 1.9 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 83.4 | 85.4 | 2 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| ten_typ | tt_27C_L1_H1 | 1.58 | 2.13 | 0.54 | 3 ns | (text) | PASS |
| ten_worst | tt_-40C_L1_H1 | 1.45 | 1.99 | 0.54 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H0.9 | 1.66 | 2.33 | 0.67 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L1.1_H1.1 | 1.31 | 1.77 | 0.46 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H1.1 | 1.47 | 2.07 | 0.61 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1_H1 | 1.58 | 2.13 | 0.54 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H0.9 | 1.84 | 2.45 | 0.61 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1.1_H1.1 | 1.44 | 1.91 | 0.47 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H1.1 | 1.62 | 2.17 | 0.55 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1_H1 | 1.88 | 2.39 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H0.9 | 2.15 | 2.75 | 0.6 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1.1_H1.1 | 1.69 | 2.14 | 0.45 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H1.1 | 1.9 | 2.48 | 0.58 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1_H1 | 1.63 | 2.28 | 0.65 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H0.9 | 1.9 | 2.72 | 0.82 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1.1_H1.1 | 1.45 | 1.99 | 0.54 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H1.1 | 1.67 | 2.41 | 0.74 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1_H1 | 1.77 | 2.42 | 0.65 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H0.9 | 2.04 | 2.83 | 0.8 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1.1_H1.1 | 1.59 | 2.15 | 0.56 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H1.1 | 1.8 | 2.49 | 0.68 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1_H1 | 2.05 | 2.65 | 0.61 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H0.9 | 2.36 | 3.07 | 0.7 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1.1_H1.1 | 1.82 | 2.38 | 0.56 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H1.1 | 2.1 | 2.78 | 0.69 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1_H1 | 1.3 | 1.75 | 0.45 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H0.9 | 1.47 | 2.01 | 0.55 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1.1_H1.1 | 1.18 | 1.57 | 0.39 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H1.1 | 1.3 | 1.8 | 0.5 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1_H1 | 1.46 | 1.88 | 0.42 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H0.9 | 1.68 | 2.18 | 0.5 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1.1_H1.1 | 1.31 | 1.7 | 0.39 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H1.1 | 1.48 | 1.95 | 0.47 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1_H1 | 1.75 | 2.21 | 0.46 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H0.9 | 1.98 | 2.51 | 0.53 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1.1_H1.1 | 1.58 | 1.99 | 0.41 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H1.1 | 1.75 | 2.26 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1_H1 | 1.44 | 1.95 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H0.9 | 1.72 | 2.31 | 0.6 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1.1_H1.1 | 1.3 | 1.74 | 0.44 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H1.1 | 1.67 | 2.3 | 0.63 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1_H1 | 1.63 | 2.14 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H0.9 | 1.95 | 2.58 | 0.64 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1.1_H1.1 | 1.44 | 1.9 | 0.45 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H1.1 | 1.84 | 2.51 | 0.67 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1_H1 | 1.94 | 2.5 | 0.55 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H0.9 | 2.25 | 2.93 | 0.67 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1.1_H1.1 | 1.73 | 2.21 | 0.48 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H1.1 | 2.09 | 2.79 | 0.71 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1_H1 | 1.49 | 2.1 | 0.61 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H0.9 | 1.75 | 2.54 | 0.78 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1.1_H1.1 | 1.33 | 1.84 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H1.1 | 1.56 | 2.28 | 0.72 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1_H1 | 1.6 | 2.18 | 0.58 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H0.9 | 1.83 | 2.55 | 0.72 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1.1_H1.1 | 1.44 | 1.94 | 0.5 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H1.1 | 1.61 | 2.26 | 0.65 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1_H1 | 1.85 | 2.34 | 0.49 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H0.9 | 2.11 | 2.67 | 0.57 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1.1_H1.1 | 1.67 | 2.12 | 0.45 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H1.1 | 1.81 | 2.34 | 0.53 | 6 ns | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.993 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.993 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.08 | 1.18 | 0.097 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.17 | 1.34 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.17 | 1.34 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.12 | 1.31 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.753 | 0.853 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.753 | 0.853 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.867 | 0.96 | 0.093 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.841 | 0.978 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.841 | 0.978 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.964 | 1.08 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.12 | 1.27 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.12 | 1.27 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.19 | 1.34 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.21 | 1.46 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.21 | 1.46 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.3 | 1.52 | 0.22 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.826 | 0.916 | 0.09 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.826 | 0.917 | 0.091 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.957 | 1.06 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.947 | 1.08 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.947 | 1.08 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 1.07 | 1.19 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.93 | 1.11 | 0.18 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.93 | 1.11 | 0.18 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 1.01 | 1.11 | 0.097 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 1.05 | 1.24 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 1.05 | 1.24 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.998 | 1.21 | 0.21 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.748 | 0.79 | 0.042 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.748 | 0.788 | 0.041 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.793 | 0.877 | 0.084 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.768 | 0.914 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.768 | 0.914 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.886 | 0.986 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.93 | 1.1 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.93 | 1.1 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 1.01 | 1.08 | 0.073 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 1.05 | 1.24 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 1.05 | 1.24 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.998 | 1.21 | 0.21 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.748 | 0.802 | 0.054 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.748 | 0.801 | 0.054 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.793 | 0.878 | 0.085 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.768 | 0.914 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.768 | 0.914 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.886 | 0.986 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 1.01 | 1.05 | 0.038 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 1.01 | 1.05 | 0.039 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.04 | 1.13 | 0.083 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.07 | 1.23 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.07 | 1.23 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.26 | 0.23 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.672 | 0.733 | 0.061 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.672 | 0.732 | 0.06 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.712 | 0.781 | 0.068 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.684 | 0.775 | 0.09 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.684 | 0.775 | 0.09 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.78 | 0.842 | 0.063 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.07 | 1.22 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.07 | 1.22 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.11 | 1.19 | 0.077 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.17 | 1.36 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.17 | 1.36 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.14 | 1.38 | 0.23 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.7 | 0.762 | 0.061 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.701 | 0.762 | 0.062 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.784 | 0.859 | 0.075 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.759 | 0.854 | 0.095 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.759 | 0.854 | 0.095 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.857 | 0.923 | 0.067 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.924 | 0.963 | 0.039 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.924 | 0.963 | 0.04 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.883 | 1.03 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.916 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.916 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.976 | 1.14 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.619 | 0.605 | -0.014 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.619 | 0.606 | -0.014 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.654 | 0.716 | 0.062 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.653 | 0.705 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.653 | 0.705 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.716 | 0.775 | 0.06 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.924 | 0.954 | 0.03 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.924 | 0.955 | 0.031 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.883 | 1.03 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.916 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.916 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.976 | 1.14 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.619 | 0.621 | 0.0011 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.619 | 0.619 | -0.00031 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.654 | 0.718 | 0.064 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.653 | 0.705 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.653 | 0.705 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.716 | 0.775 | 0.06 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.899 | 0.98 | 0.081 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.899 | 0.98 | 0.081 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.878 | 0.991 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.936 | 1.21 | 0.28 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.936 | 1.21 | 0.28 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.964 | 1.22 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.47 | 0.532 | 0.062 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.47 | 0.532 | 0.062 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.493 | 0.567 | 0.074 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.484 | 0.621 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.484 | 0.621 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.519 | 0.662 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.989 | 1.06 | 0.075 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.989 | 1.06 | 0.075 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.975 | 1.13 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.02 | 1.32 | 0.3 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.02 | 1.32 | 0.3 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.05 | 1.34 | 0.3 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.524 | 0.587 | 0.063 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.524 | 0.587 | 0.063 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.539 | 0.621 | 0.082 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.526 | 0.683 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.526 | 0.683 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.566 | 0.721 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.794 | 0.907 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.794 | 0.907 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.823 | 0.914 | 0.091 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.842 | 1.09 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.842 | 1.09 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.841 | 1.14 | 0.3 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.438 | 0.463 | 0.025 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.438 | 0.463 | 0.025 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.456 | 0.522 | 0.066 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.447 | 0.558 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.447 | 0.558 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.481 | 0.612 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.794 | 0.914 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.794 | 0.914 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.823 | 0.912 | 0.088 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.842 | 1.09 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.842 | 1.09 | 0.25 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.841 | 1.14 | 0.3 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.438 | 0.462 | 0.024 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.438 | 0.462 | 0.024 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.456 | 0.524 | 0.069 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.447 | 0.558 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.447 | 0.558 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.481 | 0.612 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 1.16 | 1.24 | 0.077 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 1.16 | 1.23 | 0.074 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.12 | 1.25 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.2 | 1.43 | 0.23 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.2 | 1.43 | 0.23 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.25 | 1.4 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.804 | 0.909 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.804 | 0.91 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.942 | 1.03 | 0.091 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.919 | 1.06 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.919 | 1.06 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 1.05 | 1.17 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.29 | 1.42 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.29 | 1.43 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.23 | 1.41 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.35 | 1.56 | 0.21 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.35 | 1.56 | 0.21 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.3 | 1.58 | 0.28 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.976 | 1.07 | 0.094 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.976 | 1.07 | 0.093 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 1.04 | 1.14 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 1.02 | 1.17 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 1.02 | 1.17 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 1.16 | 1.29 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.991 | 1.14 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.991 | 1.14 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 1.06 | 1.07 | 0.0091 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 1.09 | 1.28 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 1.09 | 1.28 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 1.07 | 1.32 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.758 | 0.776 | 0.019 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.758 | 0.776 | 0.019 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.86 | 0.944 | 0.084 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.841 | 0.968 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.841 | 0.968 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.958 | 1.07 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.991 | 1.13 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.991 | 1.13 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 1.06 | 1.13 | 0.07 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 1.09 | 1.28 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 1.09 | 1.28 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 1.07 | 1.32 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.758 | 0.774 | 0.017 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.758 | 0.774 | 0.017 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.86 | 0.944 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.841 | 0.968 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.841 | 0.968 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.958 | 1.07 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 1.07 | 1.2 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 1.07 | 1.2 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.02 | 1.14 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.1 | 1.31 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.1 | 1.31 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.16 | 1.33 | 0.17 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.738 | 0.807 | 0.069 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.738 | 0.807 | 0.069 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.789 | 0.86 | 0.071 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.789 | 0.856 | 0.067 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.789 | 0.856 | 0.067 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.862 | 0.938 | 0.076 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.21 | 1.33 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.21 | 1.33 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.16 | 1.27 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.28 | 1.46 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.28 | 1.46 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.24 | 1.46 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.831 | 0.89 | 0.059 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.831 | 0.89 | 0.059 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.869 | 0.947 | 0.078 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.856 | 0.956 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.856 | 0.956 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.948 | 1.03 | 0.082 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.99 | 1.06 | 0.074 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.99 | 1.06 | 0.072 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.943 | 1.09 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 1.06 | 1.18 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 1.06 | 1.18 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.24 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.685 | 0.665 | -0.02 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.685 | 0.665 | -0.02 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.723 | 0.788 | 0.065 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.7 | 0.785 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.7 | 0.785 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.791 | 0.863 | 0.072 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.99 | 1.08 | 0.093 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.99 | 1.08 | 0.092 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.942 | 1.08 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 1.06 | 1.18 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 1.06 | 1.18 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.24 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.685 | 0.661 | -0.023 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.685 | 0.661 | -0.023 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.723 | 0.789 | 0.066 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.7 | 0.785 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.7 | 0.785 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.791 | 0.863 | 0.072 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.959 | 1.07 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.959 | 1.07 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.962 | 1.1 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.02 | 1.31 | 0.28 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.02 | 1.31 | 0.28 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.01 | 1.29 | 0.29 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.521 | 0.575 | 0.054 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.521 | 0.575 | 0.054 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.559 | 0.63 | 0.071 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.543 | 0.711 | 0.17 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.543 | 0.711 | 0.17 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.596 | 0.771 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.05 | 1.16 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.05 | 1.16 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.08 | 1.17 | 0.092 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.09 | 1.43 | 0.34 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.09 | 1.43 | 0.34 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.13 | 1.43 | 0.3 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.576 | 0.63 | 0.054 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.576 | 0.63 | 0.054 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.611 | 0.691 | 0.08 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.595 | 0.796 | 0.2 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.595 | 0.796 | 0.2 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.65 | 0.842 | 0.19 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.869 | 0.981 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.869 | 0.981 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.893 | 0.952 | 0.06 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.935 | 1.18 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.935 | 1.18 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.935 | 1.2 | 0.26 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.492 | 0.507 | 0.015 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.492 | 0.506 | 0.015 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.516 | 0.579 | 0.064 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.488 | 0.647 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.488 | 0.647 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.551 | 0.711 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.869 | 0.98 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.87 | 0.98 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.893 | 0.946 | 0.053 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.935 | 1.18 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.935 | 1.18 | 0.24 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.935 | 1.2 | 0.26 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.492 | 0.505 | 0.013 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.492 | 0.505 | 0.013 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.516 | 0.582 | 0.067 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.488 | 0.647 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.488 | 0.647 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.551 | 0.711 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.952 | 1.14 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.952 | 1.15 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.01 | 1.08 | 0.07 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.01 | 1.25 | 0.24 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.01 | 1.25 | 0.24 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.08 | 1.23 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.693 | 0.79 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.693 | 0.79 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.792 | 0.886 | 0.094 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.787 | 0.895 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.787 | 0.895 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.879 | 0.987 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.11 | 1.24 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.11 | 1.24 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.05 | 1.24 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.19 | 1.39 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.19 | 1.39 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.13 | 1.36 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.788 | 0.88 | 0.092 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.788 | 0.88 | 0.092 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.874 | 0.978 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.839 | 0.99 | 0.15 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.839 | 0.99 | 0.15 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.973 | 1.09 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.866 | 1.04 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.866 | 1.04 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.872 | 1 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.937 | 1.12 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.671 | 0.765 | 0.094 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.671 | 0.765 | 0.094 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.724 | 0.81 | 0.086 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.697 | 0.821 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.697 | 0.821 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.806 | 0.905 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.866 | 1.05 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.866 | 1.05 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.872 | 0.994 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.989 | 1.15 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.937 | 1.12 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.671 | 0.765 | 0.094 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.671 | 0.765 | 0.094 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.724 | 0.811 | 0.087 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.697 | 0.821 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.697 | 0.821 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.806 | 0.905 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.9 | 1.04 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.9 | 1.04 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.929 | 1.01 | 0.078 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.927 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.927 | 1.14 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.988 | 1.18 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.606 | 0.633 | 0.027 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.606 | 0.633 | 0.026 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.637 | 0.702 | 0.065 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.595 | 0.698 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.595 | 0.698 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.697 | 0.755 | 0.058 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.03 | 1.08 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.03 | 1.08 | 0.056 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1 | 1.16 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.04 | 1.3 | 0.25 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.04 | 1.3 | 0.25 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.08 | 1.27 | 0.2 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.646 | 0.723 | 0.077 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.646 | 0.724 | 0.078 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.699 | 0.771 | 0.071 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.67 | 0.768 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.67 | 0.768 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.765 | 0.826 | 0.061 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.851 | 0.93 | 0.078 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.851 | 0.93 | 0.079 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.82 | 0.914 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.936 | 1.05 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.548 | 0.576 | 0.028 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.548 | 0.575 | 0.027 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.585 | 0.644 | 0.06 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.548 | 0.645 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.548 | 0.645 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.641 | 0.696 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.851 | 0.921 | 0.069 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.851 | 0.921 | 0.07 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.82 | 0.931 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.863 | 1.07 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.936 | 1.05 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.548 | 0.591 | 0.043 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.548 | 0.59 | 0.042 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.585 | 0.645 | 0.061 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.548 | 0.645 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.548 | 0.645 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.641 | 0.696 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.821 | 0.934 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.821 | 0.934 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.82 | 0.921 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.843 | 1.12 | 0.27 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.843 | 1.12 | 0.27 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.843 | 1.15 | 0.31 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.419 | 0.477 | 0.059 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.419 | 0.477 | 0.058 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.434 | 0.509 | 0.075 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.429 | 0.537 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.429 | 0.537 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.449 | 0.571 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.892 | 1.03 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.892 | 1.03 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.908 | 1.02 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.944 | 1.25 | 0.3 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.944 | 1.25 | 0.3 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.99 | 1.24 | 0.25 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.457 | 0.521 | 0.064 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.457 | 0.521 | 0.064 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.473 | 0.556 | 0.083 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.466 | 0.574 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.466 | 0.574 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.488 | 0.621 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.734 | 0.825 | 0.091 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.733 | 0.825 | 0.091 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.757 | 0.856 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.388 | 0.423 | 0.036 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.388 | 0.423 | 0.036 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.401 | 0.469 | 0.069 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.397 | 0.479 | 0.082 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.397 | 0.479 | 0.082 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.416 | 0.529 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.734 | 0.826 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.733 | 0.826 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.757 | 0.858 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.801 | 1.02 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.388 | 0.423 | 0.036 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.388 | 0.423 | 0.036 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.401 | 0.47 | 0.07 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.397 | 0.479 | 0.082 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.397 | 0.479 | 0.082 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.416 | 0.529 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.957 | 1.21 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.957 | 1.21 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.07 | 1.19 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.1 | 1.27 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.1 | 1.27 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.05 | 1.38 | 0.33 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.673 | 0.89 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.673 | 0.89 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.89 | 1.02 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.84 | 0.934 | 0.093 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.84 | 0.934 | 0.093 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.924 | 1.15 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.09 | 1.32 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.09 | 1.32 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.15 | 1.33 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.21 | 1.43 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.21 | 1.43 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.25 | 1.45 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.743 | 0.936 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.743 | 0.936 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.983 | 1.13 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.805 | 1.09 | 0.29 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.805 | 1.09 | 0.29 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 1.04 | 1.26 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.907 | 1 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.907 | 1 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.969 | 1.15 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.973 | 1.24 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.715 | 0.696 | -0.02 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.715 | 0.696 | -0.02 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.812 | 0.933 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.651 | 0.881 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.651 | 0.881 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.846 | 1.05 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.907 | 0.998 | 0.091 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.907 | 0.998 | 0.091 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.969 | 1.15 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.916 | 1.16 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.973 | 1.24 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.715 | 0.695 | -0.02 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.715 | 0.695 | -0.02 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.812 | 0.933 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.651 | 0.881 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.651 | 0.881 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.846 | 1.05 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.941 | 1.09 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.941 | 1.09 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.04 | 1.17 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.94 | 1.33 | 0.39 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.94 | 1.33 | 0.39 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.04 | 1.26 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.654 | 0.755 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.654 | 0.755 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.768 | 0.883 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.719 | 0.814 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.719 | 0.814 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.789 | 1.03 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.11 | 1.25 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.11 | 1.25 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.05 | 1.25 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.09 | 1.39 | 0.3 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.09 | 1.39 | 0.3 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.11 | 1.51 | 0.41 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.718 | 0.899 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.718 | 0.899 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.846 | 0.973 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.685 | 0.902 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.685 | 0.902 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.869 | 1.14 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.852 | 0.972 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.852 | 0.971 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.922 | 1.07 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.876 | 1.15 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.876 | 1.15 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.996 | 1.25 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.557 | 0.727 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.557 | 0.727 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.703 | 0.809 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.551 | 0.803 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.551 | 0.803 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.724 | 0.949 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.852 | 0.978 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.852 | 0.977 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.922 | 1.07 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.876 | 1.15 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.876 | 1.15 | 0.27 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.996 | 1.25 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.557 | 0.726 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.557 | 0.726 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.703 | 0.809 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.551 | 0.803 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.551 | 0.803 | 0.25 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.724 | 0.949 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.99 | 1.2 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.99 | 1.2 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.971 | 1.16 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.04 | 1.51 | 0.47 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.04 | 1.51 | 0.47 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.04 | 1.53 | 0.49 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.667 | 0.858 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.667 | 0.858 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.71 | 0.92 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.693 | 0.995 | 0.3 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.693 | 0.995 | 0.3 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.725 | 1.05 | 0.33 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.08 | 1.3 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.08 | 1.3 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.13 | 1.31 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.12 | 1.65 | 0.53 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.12 | 1.65 | 0.53 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.14 | 1.65 | 0.51 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.75 | 0.951 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.75 | 0.951 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.781 | 1.02 | 0.24 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.763 | 1.11 | 0.34 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.763 | 1.11 | 0.34 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.797 | 1.16 | 0.36 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.881 | 1.07 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.881 | 1.07 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.913 | 1.08 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.616 | 0.794 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.616 | 0.794 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.652 | 0.841 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.606 | 0.87 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.606 | 0.87 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.666 | 0.966 | 0.3 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.881 | 1.07 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.881 | 1.07 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.913 | 1.08 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.914 | 1.39 | 0.48 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.616 | 0.795 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.616 | 0.795 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.652 | 0.842 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.606 | 0.87 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.606 | 0.87 | 0.26 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.666 | 0.966 | 0.3 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 1.1 | 1.2 | 0.096 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 1.1 | 1.2 | 0.096 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 1.07 | 1.16 | 0.089 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 1.12 | 1.18 | 0.065 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 1.12 | 1.18 | 0.065 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 1.12 | 1.18 | 0.064 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.788 | 0.817 | 0.029 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.788 | 0.817 | 0.029 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.835 | 0.874 | 0.04 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.795 | 0.822 | 0.027 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.795 | 0.822 | 0.027 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.803 | 0.824 | 0.021 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.21 | 1.29 | 0.085 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.21 | 1.29 | 0.086 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.17 | 1.34 | 0.17 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.24 | 1.31 | 0.071 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.24 | 1.31 | 0.071 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.24 | 1.31 | 0.069 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.865 | 0.921 | 0.056 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.865 | 0.921 | 0.056 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.919 | 0.961 | 0.042 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.876 | 0.906 | 0.03 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.876 | 0.906 | 0.03 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.883 | 0.907 | 0.023 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.986 | 1.05 | 0.067 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.986 | 1.05 | 0.067 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 1 | 1.09 | 0.088 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 1.02 | 1.08 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 1.02 | 1.08 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.08 | 0.062 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.716 | 0.749 | 0.032 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.716 | 0.749 | 0.032 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.765 | 0.803 | 0.037 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.728 | 0.754 | 0.026 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.728 | 0.754 | 0.026 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.736 | 0.755 | 0.019 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.986 | 1.04 | 0.058 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.986 | 1.04 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 1 | 1.09 | 0.09 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 1.02 | 1.08 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 1.02 | 1.08 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 1.02 | 1.08 | 0.062 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.716 | 0.749 | 0.033 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.716 | 0.749 | 0.032 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.765 | 0.803 | 0.038 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.728 | 0.754 | 0.026 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.728 | 0.754 | 0.026 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.736 | 0.755 | 0.019 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.995 | 1.06 | 0.062 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.995 | 1.06 | 0.062 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.969 | 1.04 | 0.073 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.974 | 1.02 | 0.046 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.974 | 1.02 | 0.046 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.975 | 1.02 | 0.045 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.587 | 0.586 | -0.0012 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.587 | 0.586 | -0.0012 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.595 | 0.586 | -0.0089 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.588 | 0.587 | -0.00064 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.588 | 0.587 | -0.00064 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.588 | 0.586 | -0.0026 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 1.1 | 1.16 | 0.06 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 1.1 | 1.16 | 0.06 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 1.09 | 1.16 | 0.063 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.07 | 1.12 | 0.049 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.07 | 1.12 | 0.049 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.07 | 1.12 | 0.049 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.644 | 0.641 | -0.0028 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.644 | 0.641 | -0.0028 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.649 | 0.641 | -0.0081 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.644 | 0.641 | -0.0021 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.644 | 0.641 | -0.0021 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.644 | 0.64 | -0.0039 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.912 | 0.937 | 0.024 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.912 | 0.935 | 0.022 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.892 | 0.991 | 0.099 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.893 | 0.936 | 0.043 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.893 | 0.936 | 0.043 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.893 | 0.936 | 0.042 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.54 | 0.54 | -0.00088 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.541 | 0.54 | -0.00094 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.55 | 0.541 | -0.0094 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.541 | 0.542 | 0.00071 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.541 | 0.542 | 0.00071 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.542 | 0.54 | -0.0016 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.912 | 0.956 | 0.043 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.912 | 0.955 | 0.042 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.892 | 0.989 | 0.097 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.893 | 0.936 | 0.043 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.893 | 0.936 | 0.043 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.893 | 0.936 | 0.042 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.54 | 0.54 | -0.0007 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.541 | 0.54 | -0.00078 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.55 | 0.54 | -0.0096 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.541 | 0.542 | 0.00071 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.541 | 0.542 | 0.00071 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.542 | 0.54 | -0.0016 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.798 | 0.82 | 0.022 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.799 | 0.819 | 0.02 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.806 | 0.827 | 0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.772 | 0.79 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.772 | 0.79 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.772 | 0.79 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.321 | 0.297 | -0.024 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.321 | 0.297 | -0.024 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.321 | 0.297 | -0.025 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.321 | 0.297 | -0.024 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.321 | 0.297 | -0.024 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.321 | 0.297 | -0.025 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.883 | 0.908 | 0.024 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.884 | 0.909 | 0.025 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.892 | 0.911 | 0.019 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.846 | 0.864 | 0.019 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.846 | 0.864 | 0.019 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.846 | 0.864 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.347 | 0.32 | -0.027 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.347 | 0.32 | -0.027 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.347 | 0.319 | -0.028 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.347 | 0.32 | -0.027 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.347 | 0.32 | -0.027 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.347 | 0.319 | -0.028 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.741 | 0.75 | 0.0087 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.741 | 0.752 | 0.011 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.733 | 0.763 | 0.03 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.711 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.711 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.712 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.3 | 0.278 | -0.022 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.3 | 0.277 | -0.022 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.741 | 0.756 | 0.015 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.741 | 0.758 | 0.017 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.733 | 0.762 | 0.029 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.711 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.711 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.712 | 0.729 | 0.018 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.3 | 0.277 | -0.022 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.299 | 0.278 | -0.021 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.3 | 0.277 | -0.022 | 10 % | (text) | PASS |
| istatic_en | tt_27C_L1_H1 | 0.469 | 0.497 | 0.027 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H0.9 | 0.338 | 0.387 | 0.05 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L1.1_H1.1 | 0.662 | 0.704 | 0.043 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H1.1 | 0.345 | 0.433 | 0.088 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1_H1 | 0.123 | 0.157 | 0.034 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H0.9 | 0.0958 | 0.175 | 0.079 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1.1_H1.1 | 0.134 | 0.214 | 0.08 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H1.1 | 0.0801 | 0.209 | 0.13 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1_H1 | 4.63 | 4.7 | 0.064 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H0.9 | 2.99 | 3.11 | 0.12 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1.1_H1.1 | 6.9 | 6.96 | 0.057 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H1.1 | 3.06 | 3.07 | 0.0048 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1_H1 | 1.89 | 2.01 | 0.12 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H0.9 | 1.34 | 1.48 | 0.14 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1.1_H1.1 | 2.56 | 2.68 | 0.12 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H1.1 | 1.38 | 1.5 | 0.12 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1_H1 | 0.335 | 0.491 | 0.16 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H0.9 | 0.293 | 0.45 | 0.16 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1.1_H1.1 | 0.357 | 0.562 | 0.21 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H1.1 | 0.367 | 0.538 | 0.17 | 10 nA | (text) | PASS |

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
