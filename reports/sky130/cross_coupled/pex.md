<!-- zapshift stamp 829e9e53d7e7456c  2026-12-16T13:06:47+00:00  git 6905fe2a8279
     inputs (sha256): record d2eb80c66349, kit bdbbb1dee7e6, spec 67936866aa16, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds ee19e552e5df, extracted add6665e11dc, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 359.8 um^2 (shifter 88.8, driver 270.9), utilisation 36 %. Extraction: 42 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.31 | 1.63 | 0.32 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.31 sigma 0.00531 | mean 1.62 sigma 0.00758 worst 1.64 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.17 | 1.45 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.31 | 1.65 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.06 | 1.31 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.14 | 1.44 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.31 | 1.63 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.47 | 1.86 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.2 | 1.48 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.27 | 1.6 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.53 | 1.89 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.7 | 2.16 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.41 | 1.73 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.47 | 1.84 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.27 | 1.65 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.45 | 1.94 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.15 | 1.46 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.25 | 1.61 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.43 | 1.88 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.62 | 2.2 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.3 | 1.66 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.39 | 1.8 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.67 | 2.17 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.87 | 2.49 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.52 | 1.93 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.6 | 2.07 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.07 | 1.33 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.2 | 1.49 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.989 | 1.21 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.05 | 1.31 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.21 | 1.49 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.34 | 1.66 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.11 | 1.36 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.17 | 1.46 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.41 | 1.73 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.56 | 1.92 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.31 | 1.6 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.36 | 1.7 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.18 | 1.47 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.34 | 1.69 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.07 | 1.32 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.18 | 1.51 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.33 | 1.65 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.5 | 1.91 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.21 | 1.49 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.31 | 1.67 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.56 | 1.93 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.74 | 2.23 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.43 | 1.76 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.52 | 1.92 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.16 | 1.45 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.31 | 1.66 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.06 | 1.31 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.12 | 1.42 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.3 | 1.62 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.46 | 1.84 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.19 | 1.47 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.25 | 1.57 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.52 | 1.87 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.68 | 2.13 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.39 | 1.71 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.44 | 1.8 | 0.36 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.547 | 0.556 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.613 | 0.623 | 0.01 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.501 | 0.508 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.501 | 0.508 | 0.0066 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.633 | 0.649 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.705 | 0.724 | 0.018 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.58 | 0.594 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.58 | 0.594 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.762 | 0.78 | 0.018 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.831 | 0.856 | 0.026 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.716 | 0.732 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.716 | 0.732 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.584 | 0.593 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.658 | 0.67 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.532 | 0.539 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.532 | 0.539 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.677 | 0.693 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.759 | 0.778 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.617 | 0.631 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.617 | 0.631 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.803 | 0.826 | 0.023 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.892 | 0.919 | 0.027 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.747 | 0.766 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.747 | 0.766 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.513 | 0.521 | 0.0076 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.571 | 0.58 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.472 | 0.481 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.472 | 0.481 | 0.0089 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.593 | 0.608 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.656 | 0.674 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.546 | 0.561 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.546 | 0.561 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.728 | 0.743 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.782 | 0.8 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.687 | 0.7 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.687 | 0.7 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.532 | 0.545 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.576 | 0.591 | 0.015 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.5 | 0.512 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.5 | 0.512 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.625 | 0.641 | 0.016 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.678 | 0.697 | 0.019 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.586 | 0.6 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.586 | 0.6 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.788 | 0.805 | 0.017 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.855 | 0.875 | 0.02 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.738 | 0.752 | 0.015 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.738 | 0.752 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.578 | 0.589 | 0.01 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.655 | 0.668 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.525 | 0.533 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.525 | 0.533 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.667 | 0.685 | 0.018 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.751 | 0.772 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.607 | 0.622 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.607 | 0.622 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.788 | 0.812 | 0.024 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.878 | 0.906 | 0.029 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.72 | 0.741 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.72 | 0.741 | 0.021 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.941 | 0.33 | -0.61 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.915 | 0.144 | -0.77 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.972 | 0.48 | -0.49 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 1.12 | 0.704 | -0.41 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.965 | 0.146 | -0.82 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.913 | 0.113 | -0.8 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.01 | 0.346 | -0.67 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 1.14 | 0.532 | -0.61 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.11 | 0.039 | -1.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 1.05 | 0.26 | -0.79 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.17 | 0.275 | -0.89 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.26 | 0.407 | -0.86 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.666 | 0.273 | -0.39 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.673 | 0.441 | -0.23 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.678 | 0.13 | -0.55 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.833 | 0.085 | -0.75 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.684 | 0.445 | -0.24 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.658 | 0.705 | 0.047 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.714 | 0.245 | -0.47 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.824 | 0.129 | -0.7 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.885 | 0.439 | -0.45 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.853 | 0.723 | -0.13 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.913 | 0.225 | -0.69 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.98 | 0.181 | -0.8 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.943 | 0.297 | -0.65 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.924 | 0.139 | -0.78 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.964 | 0.42 | -0.54 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.06 | 0.554 | -0.51 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.02 | 0.228 | -0.79 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.988 | 0.017 | -0.97 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.05 | 0.39 | -0.66 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.12 | 0.473 | -0.65 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.28 | 0.34 | -0.94 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.24 | 0.0915 | -1.1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.32 | 0.537 | -0.78 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.36 | 0.567 | -0.79 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.937 | 0.288 | -0.65 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.919 | 0.098 | -0.82 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.963 | 0.44 | -0.52 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.11 | 0.665 | -0.45 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.969 | 0.109 | -0.86 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.928 | 0.147 | -0.78 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.01 | 0.31 | -0.7 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.15 | 0.509 | -0.64 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.13 | 0.0035 | -1.1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.08 | 0.3 | -0.79 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.18 | 0.243 | -0.94 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.29 | 0.395 | -0.89 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.965 | 0.401 | -0.56 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.94 | 0.233 | -0.71 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.994 | 0.539 | -0.45 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 1.15 | 0.789 | -0.36 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.98 | 0.213 | -0.77 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.926 | 0.034 | -0.89 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.03 | 0.405 | -0.63 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 1.15 | 0.593 | -0.56 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.11 | 0.096 | -1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 1.04 | 0.196 | -0.84 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.16 | 0.326 | -0.84 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 1.26 | 0.45 | -0.81 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.969 sigma 0.0365 | mean 0.119 sigma 0.0611 worst 0.308 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.433 | 0.489 | 0.055 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.317 | 0.346 | 0.029 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.638 | 0.689 | 0.051 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.34 | 0.394 | 0.055 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.152 | 0.114 | -0.038 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.179 | 0.144 | -0.035 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.0902 | 0.157 | 0.067 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.0816 | 0.137 | 0.056 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.47 | 4.6 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 2.99 | 3.08 | 0.09 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 6.74 | 6.87 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 2.98 | 3.09 | 0.11 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.85 | 1.86 | 0.0069 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.32 | 1.32 | -0.0047 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.57 | 2.56 | -0.012 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.32 | 1.4 | 0.078 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.347 | 0.622 | 0.27 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.318 | 0.514 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.446 | 0.659 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.376 | 0.641 | 0.26 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.3 | 27.3 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.4 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.2 | 27.1 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.3 | 27.3 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.6 | 27.6 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.4 | 27.5 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.6 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27 | 28.1 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.3 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.8 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.3 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.4 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.4 | 22.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.7 | 22.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.9 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.9 | 34.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -5.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -9.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -9.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -9.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -6.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 6.38e-10 | mean 100 sigma 5.29e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00019 | 0.0002 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 94.7 | 96.6 | 1.9 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 86 | 88.5 | 2.5 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 103 | 105 | 2.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 86 | 88.5 | 2.5 | 100 % | (text) | PASS |
| vstress | tt_27C_L1_H1 | 94.2 | 96.2 | 2 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 85.6 | 87.7 | 2.1 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 103 | 105 | 1.8 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 85.6 | 87.7 | 2.1 | 100 % | (text) | PASS |
| vstress | tt_125C_L1_H1 | 93.9 | 95.8 | 1.9 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 85.1 | 86.9 | 1.8 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 103 | 105 | 1.7 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 85.1 | 86.9 | 1.8 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1_H1 | 95.2 | 97.5 | 2.3 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 86.7 | 89.1 | 2.4 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 104 | 106 | 2.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 86.7 | 89.1 | 2.4 | 100 % | (text) | PASS |
| vstress | ss_27C_L1_H1 | 94.8 | 96.8 | 2 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 86.1 | 88.5 | 2.4 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 103 | 106 | 2.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 86.1 | 88.5 | 2.4 | 100 % | (text) | PASS |
| vstress | ss_125C_L1_H1 | 94.3 | 96.3 | 2 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 85.5 | 87.7 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 103 | 105 | 2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 85.5 | 87.7 | 2.2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1_H1 | 94 | 96 | 2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 85.6 | 87.4 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 103 | 104 | 1.5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 85.6 | 87.4 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_27C_L1_H1 | 93.8 | 95.6 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 85.1 | 86.9 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 103 | 104 | 1.6 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 85.1 | 86.9 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_125C_L1_H1 | 93.6 | 95.2 | 1.6 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 84.6 | 86.5 | 1.9 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 102 | 104 | 1.7 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 84.6 | 86.5 | 1.9 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1_H1 | 94.6 | 96.9 | 2.3 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 86.4 | 88.5 | 2.1 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 103 | 105 | 1.9 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 86.3 | 88.4 | 2.1 | 100 % | (text) | PASS |
| vstress | sf_27C_L1_H1 | 94.3 | 96.3 | 2 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 85.7 | 87.9 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 103 | 105 | 2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 85.7 | 87.9 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1_H1 | 94 | 95.9 | 1.9 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 85.2 | 87.3 | 2.1 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 103 | 105 | 1.9 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 85.2 | 87.3 | 2.1 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1_H1 | 94.5 | 96.6 | 2.1 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 86.1 | 88 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 103 | 105 | 1.6 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 86.1 | 88 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_27C_L1_H1 | 94.2 | 96.1 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 85.5 | 87.4 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 103 | 105 | 1.7 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 85.5 | 87.4 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L1_H1 | 93.9 | 95.5 | 1.6 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 84.9 | 86.8 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 103 | 104 | 1.8 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 84.9 | 86.8 | 1.9 | 100 % | (text) | PASS |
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

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.18 | 5.136 | 1.61 |
| OUT | 32.23 | 56.33 | 1.75 |
| VDDH | 51.32 | 80.46 | 1.57 |
| VDDL | 1.29 | 1.832 | 1.42 |
| VSS | 43.99 | 100 | 2.27 |
| INB (a_167_185#) | 3.41 | 3.426 | 1 |
| Q (a_219_1382#) | 5.23 | 5.261 | 1.01 |
| QB (a_419_1479#) | 5.40 | 5.426 | 1.01 |
| d1 (a_1561_1479#) | 3.24 | 3.254 | 1 |
| d2 (a_1837_1479#) | 6.12 | 6.159 | 1.01 |
| d3 (a_2113_1479#) | 23.96 | 24.13 | 1.01 |

RC netlist at typical (information, 255 resistors): tpd 1.69 ns (C only 1.63), energy 27.7 pJ (C only 27.5).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.87 um between its ends. Extracted by Magic: **44.3 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.35 sq): 44.3 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology cross_coupled --corners full --mc 40`
