<!-- zapshift stamp c16f2c8a0d1bc6b8  2026-12-16T14:35:16+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): record 3216a3b651e1, kit 9b7f6985b852, spec 67936866aa16, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 1e0c85937a30, extracted 5636e953dbd1, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 283.5 um^2 (shifter 66.9, driver 216.6), utilisation 36 %. Extraction: 36 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.32 | 1.75 | 0.43 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.32 sigma 0.00785 | mean 1.75 sigma 0.011 worst 1.78 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.18 | 1.55 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.3 | 1.74 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.1 | 1.43 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.2 | 1.63 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.32 | 1.75 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.47 | 1.98 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.22 | 1.6 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.34 | 1.83 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.58 | 2.1 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.76 | 2.36 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.46 | 1.92 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.57 | 2.15 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.38 | 1.84 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.54 | 2.1 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.28 | 1.69 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.44 | 2 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.54 | 2.07 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.73 | 2.37 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.43 | 1.89 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.6 | 2.24 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.83 | 2.46 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.04 | 2.79 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.69 | 2.25 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.85 | 2.58 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.03 | 1.34 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.13 | 1.48 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.965 | 1.24 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.03 | 1.38 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.16 | 1.51 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.28 | 1.68 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.08 | 1.4 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.15 | 1.54 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.4 | 1.83 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.54 | 2.04 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.29 | 1.68 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.37 | 1.83 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.17 | 1.54 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.3 | 1.74 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.09 | 1.41 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.21 | 1.65 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.31 | 1.73 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.47 | 1.97 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.21 | 1.58 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.34 | 1.85 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.57 | 2.07 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.75 | 2.35 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.44 | 1.89 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.57 | 2.16 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.2 | 1.58 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.32 | 1.77 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.12 | 1.47 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.21 | 1.65 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.34 | 1.79 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.49 | 2 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.25 | 1.65 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.35 | 1.84 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.61 | 2.15 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.78 | 2.4 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.49 | 1.97 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.59 | 2.17 | 0.58 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.537 | 0.544 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.564 | 0.572 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.518 | 0.525 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.518 | 0.524 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.607 | 0.616 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.645 | 0.654 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.58 | 0.588 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.58 | 0.588 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.744 | 0.756 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.801 | 0.813 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.703 | 0.714 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.703 | 0.714 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.61 | 0.619 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.652 | 0.655 | 0.0029 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.589 | 0.598 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.589 | 0.598 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.684 | 0.695 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.729 | 0.739 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.654 | 0.665 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.654 | 0.665 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.83 | 0.844 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.893 | 0.908 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.785 | 0.798 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.785 | 0.798 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.479 | 0.485 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.503 | 0.51 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.462 | 0.468 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.462 | 0.468 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.545 | 0.552 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.578 | 0.587 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.52 | 0.527 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.52 | 0.527 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.673 | 0.683 | 0.0099 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.723 | 0.734 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.635 | 0.644 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.635 | 0.644 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.565 | 0.571 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.595 | 0.602 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.545 | 0.551 | 0.006 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.545 | 0.551 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.636 | 0.644 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.677 | 0.685 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.608 | 0.615 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.608 | 0.615 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.777 | 0.787 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.837 | 0.848 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.733 | 0.742 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.733 | 0.742 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.535 | 0.537 | 0.0021 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.58 | 0.582 | 0.0022 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.501 | 0.504 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.501 | 0.504 | 0.0031 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.6 | 0.603 | 0.0031 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.651 | 0.654 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.561 | 0.567 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.561 | 0.567 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.717 | 0.73 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.77 | 0.784 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.678 | 0.69 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.678 | 0.69 | 0.012 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 1.9 | 2.06 | 0.15 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 2.13 | 2.38 | 0.24 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 1.78 | 1.89 | 0.11 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 2.21 | 2.66 | 0.45 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 2.1 | 2.22 | 0.12 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 2.36 | 2.55 | 0.19 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.95 | 2.04 | 0.088 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.4 | 2.84 | 0.44 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 2.5 | 2.56 | 0.064 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 2.78 | 2.88 | 0.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 2.31 | 2.36 | 0.055 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 2.73 | 3.12 | 0.38 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 2.21 | 2.41 | 0.2 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 2.56 | 2.93 | 0.37 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 2.04 | 2.19 | 0.14 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.68 | 3.34 | 0.66 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 2.45 | 2.62 | 0.17 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 2.81 | 3.14 | 0.33 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 2.25 | 2.37 | 0.13 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 2.9 | 3.58 | 0.68 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 2.88 | 3.01 | 0.12 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 3.25 | 3.47 | 0.22 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 2.66 | 2.76 | 0.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 3.25 | 3.85 | 0.6 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 1.66 | 1.75 | 0.095 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.81 | 1.96 | 0.15 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 1.57 | 1.64 | 0.074 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.86 | 2.15 | 0.29 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.83 | 1.89 | 0.059 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 2.01 | 2.1 | 0.092 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.72 | 1.76 | 0.046 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 2.03 | 2.29 | 0.26 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 2.19 | 2.2 | 0.0095 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 2.4 | 2.42 | 0.017 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 2.04 | 2.05 | 0.012 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 2.34 | 2.56 | 0.22 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 1.94 | 2.06 | 0.12 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 2.2 | 2.43 | 0.23 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 1.81 | 1.88 | 0.075 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.28 | 2.75 | 0.47 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 2.13 | 2.21 | 0.079 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 2.41 | 2.6 | 0.18 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.97 | 2.02 | 0.046 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.46 | 2.93 | 0.48 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 2.52 | 2.54 | 0.022 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 2.82 | 2.9 | 0.082 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 2.32 | 2.33 | 0.009 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 2.77 | 3.18 | 0.41 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 1.87 | 2.06 | 0.19 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 2.09 | 2.37 | 0.28 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 1.76 | 1.91 | 0.15 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 2.18 | 2.64 | 0.46 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 2.08 | 2.24 | 0.16 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 2.32 | 2.55 | 0.22 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.94 | 2.07 | 0.13 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.38 | 2.82 | 0.44 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 2.48 | 2.6 | 0.11 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 2.75 | 2.9 | 0.14 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 2.31 | 2.41 | 0.1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 2.72 | 3.11 | 0.39 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 2.1 sigma 0.0436 | mean 2.21 sigma 0.0709 worst 2.33 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0436 | 0.0436 | 2.3e-05 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.0379 | 0.0379 | 2.1e-05 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.0598 | 0.0599 | 5.5e-05 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.0498 | 0.0499 | 5.4e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.00572 | 0.00577 | 5e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00425 | 0.00429 | 4.4e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.00785 | 0.0079 | 5.7e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.00495 | 0.00501 | 5.5e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.435 | 0.435 | 2.3e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.379 | 0.379 | 2.1e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.504 | 0.504 | 2.6e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.449 | 0.449 | 5.4e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.134 | 0.134 | 2.3e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.117 | 0.117 | 2e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.156 | 0.156 | 2.5e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.129 | 0.129 | 2.5e-05 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.037 | 0.0371 | 5e-05 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0314 | 0.0314 | 4.5e-05 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.0451 | 0.0451 | 5.5e-05 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.0367 | 0.0367 | 5.5e-05 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 25.8 | 26.7 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 25.8 | 26.8 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 25.9 | 26.9 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 25.6 | 26.5 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 25.6 | 26.6 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25.7 | 26.7 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26 | 27 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26 | 27 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.1 | 27.2 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.8 | 26.7 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 25.8 | 26.8 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 25.9 | 26.9 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 25.8 | 26.7 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 25.8 | 26.8 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 25.9 | 26.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 20.7 | 21.5 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.3 | 32.6 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 31.3 | 32.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 20.6 | 21.3 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.1 | 32.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.1 | 32.4 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 20.6 | 21.4 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.2 | 32.4 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.2 | 32.5 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.7 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 31.3 | 32.6 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 31.3 | 32.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 31.7 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 31.7 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.3 | 32.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 20.8 | 21.6 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 20.7 | 21.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 20.8 | 21.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | 3.6e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -2.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -3.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -5.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 5.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | 1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | 4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | 8.8e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -2.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 3.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -3.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | 5.5e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 1.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -4.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -2.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -9.1e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -8.3e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | 8.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -4.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -3.6e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -9.1e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.1e-08 | mean 100 sigma 9.98e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00017 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 107 | 106 | -0.5 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 97.5 | 96.9 | -0.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 117 | 116 | -0.6 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 115 | 115 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 107 | 106 | -1.3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 97.4 | 96.1 | -1.3 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 117 | 115 | -1.4 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 115 | 114 | -1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 106 | 104 | -2.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | 96.6 | 94.4 | -2.2 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 116 | 114 | -2.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 114 | 113 | -1.8 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 108 | 108 | -0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 98.5 | 97.9 | -0.6 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 118 | 117 | -0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 116 | 116 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 108 | 107 | -1.4 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 98.4 | 97 | -1.4 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 118 | 116 | -1.5 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 116 | 115 | -1.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 107 | 105 | -2.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 97.4 | 95.3 | -2.1 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 117 | 115 | -2.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 115 | 114 | -1.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 106 | 106 | -0.6 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | 96.5 | 95.9 | -0.6 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 115 | 115 | 0.5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 114 | 114 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 106 | 105 | -1.4 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | 96.4 | 95.2 | -1.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 115 | 114 | -0.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 114 | 113 | -1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 106 | 103 | -2.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | 95.9 | 93.6 | -2.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 115 | 113 | -1.8 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 114 | 112 | -2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 108 | 107 | -0.5 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | 97.7 | 97.3 | -0.4 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 117 | 117 | -0.4 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 116 | 116 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 108 | 106 | -1.3 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | 97.8 | 96.5 | -1.3 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 117 | 116 | -1.3 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 116 | 115 | -0.9 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 107 | 105 | -2.4 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | 97.1 | 94.8 | -2.3 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 117 | 114 | -2.4 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 115 | 113 | -2.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 107 | 106 | -0.7 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 97 | 96.4 | -0.6 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 116 | 116 | -0.7 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 115 | 115 | -0.3 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 107 | 105 | -1.3 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 96.8 | 95.6 | -1.2 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 116 | 115 | -1.4 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 115 | 114 | -0.9 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 106 | 104 | -2.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 95.9 | 93.9 | -2 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 116 | 113 | -2.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 114 | 112 | -1.7 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 106 | 100 | -6.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 108 | 102 | -6.4 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 107 | 100 | -6.4 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 107 | 100 | -6.8 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 102 | 1.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 4.11 | 6.685 | 1.63 |
| OUT | 8.77 | 15.58 | 1.78 |
| VDDH | 13.48 | 26.96 | 2 |
| VDDL | 0.48 | 0.7346 | 1.52 |
| VSS | 11.83 | 35.11 | 2.97 |
| INB (a_286_306#) | 4.66 | 4.682 | 1 |
| Q (a_124_1223#) | 5.72 | 5.778 | 1.01 |
| QB (a_281_1325#) | 2.94 | 2.98 | 1.01 |
| d1 (a_822_1425#) | 5.82 | 5.83 | 1 |
| d2 (a_1088_1505#) | 6.85 | 6.865 | 1 |
| d3 (a_1510_1505#) | 13.52 | 13.56 | 1 |

RC netlist at typical (information, 103 resistors): tpd 1.76 ns (C only 1.75), energy 26.9 pJ (C only 26.8).

## Output strap

Drawn on Metal1, 9.86 um wide (hand analysis: 5.28 um), 0.96 um between its ends. Extracted by Magic: **10.7 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.10 sq): 10.7 mOhm (+0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology cross_coupled --corners full --mc 40`
