<!-- zapshift stamp bb456779b8216b76  2026-12-16T06:57:00+00:00  git aa2acd5e88b4+dirty
     inputs (sha256): record 75cb80dd5eb5, kit 6c47c464f6f4, spec fdd540c8b3ca, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 07023babbb8e, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6944005893f0, gds b212ed7c80ec, extracted e73329e404f9, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 283.8 um^2 (shifter 67.0, driver 216.8), utilisation 36 %. Extraction: 36 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.32 | 1.75 | 0.43 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.32 sigma 0.00786 | mean 1.75 sigma 0.011 worst 1.78 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.18 | 1.55 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.3 | 1.74 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.1 | 1.43 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.2 | 1.63 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.32 | 1.75 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.47 | 1.98 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.22 | 1.61 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.34 | 1.83 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.58 | 2.1 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.76 | 2.36 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.46 | 1.92 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.57 | 2.15 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.38 | 1.84 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.54 | 2.1 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.28 | 1.69 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.44 | 2 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.54 | 2.07 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.73 | 2.37 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.43 | 1.9 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.6 | 2.24 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.83 | 2.46 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.04 | 2.79 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.69 | 2.25 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.85 | 2.58 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.03 | 1.34 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.13 | 1.48 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.966 | 1.24 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.04 | 1.38 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.16 | 1.51 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.28 | 1.68 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.08 | 1.4 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.15 | 1.54 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.4 | 1.83 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.54 | 2.04 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.29 | 1.68 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.37 | 1.83 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.17 | 1.54 | 0.36 | 6 ns | 6.0 | PASS |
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
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.22 | 1.65 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.35 | 1.79 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.49 | 2 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.25 | 1.65 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.35 | 1.85 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.61 | 2.15 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.78 | 2.4 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.49 | 1.97 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.59 | 2.17 | 0.58 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.537 | 0.544 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.564 | 0.572 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.518 | 0.524 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.518 | 0.524 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.607 | 0.616 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.645 | 0.654 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.58 | 0.588 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.58 | 0.588 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.744 | 0.756 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.801 | 0.813 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.703 | 0.714 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.703 | 0.714 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.61 | 0.619 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.652 | 0.655 | 0.0029 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.589 | 0.598 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.589 | 0.598 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.684 | 0.695 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.729 | 0.738 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.654 | 0.665 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.654 | 0.665 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.83 | 0.844 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.893 | 0.908 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.785 | 0.798 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.785 | 0.798 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.479 | 0.485 | 0.0061 | 1 ns | 1.0 | PASS |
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
| trf | ff_125C_L0.9_H1.1 | 0.635 | 0.644 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.565 | 0.571 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.595 | 0.602 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.545 | 0.551 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.545 | 0.551 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.636 | 0.644 | 0.0076 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.677 | 0.685 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.608 | 0.615 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.608 | 0.615 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.777 | 0.787 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.837 | 0.848 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.733 | 0.742 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.733 | 0.742 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.535 | 0.537 | 0.0021 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.58 | 0.582 | 0.0022 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.501 | 0.504 | 0.0031 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.501 | 0.504 | 0.0031 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.6 | 0.603 | 0.003 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.651 | 0.654 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.561 | 0.567 | 0.006 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.561 | 0.567 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.717 | 0.73 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.77 | 0.784 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.678 | 0.69 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.678 | 0.69 | 0.012 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 1.91 | 2.06 | 0.15 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 2.14 | 2.38 | 0.24 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 1.78 | 1.89 | 0.11 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 2.22 | 2.67 | 0.45 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 2.11 | 2.22 | 0.11 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 2.37 | 2.56 | 0.19 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.95 | 2.04 | 0.088 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.41 | 2.85 | 0.44 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 2.5 | 2.57 | 0.062 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 2.79 | 2.89 | 0.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 2.31 | 2.37 | 0.054 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 2.74 | 3.12 | 0.38 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 2.22 | 2.42 | 0.2 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 2.56 | 2.94 | 0.37 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 2.05 | 2.19 | 0.14 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.69 | 3.35 | 0.66 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 2.45 | 2.63 | 0.17 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 2.82 | 3.15 | 0.33 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 2.26 | 2.38 | 0.13 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 2.91 | 3.58 | 0.68 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 2.89 | 3.02 | 0.12 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 3.26 | 3.48 | 0.22 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 2.67 | 2.77 | 0.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 3.26 | 3.86 | 0.6 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 1.66 | 1.76 | 0.094 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.82 | 1.96 | 0.14 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 1.58 | 1.65 | 0.073 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.87 | 2.16 | 0.29 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.84 | 1.9 | 0.058 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 2.02 | 2.11 | 0.091 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.72 | 1.77 | 0.045 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 2.03 | 2.3 | 0.26 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 2.2 | 2.21 | 0.0085 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 2.41 | 2.43 | 0.017 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 2.05 | 2.06 | 0.012 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 2.35 | 2.57 | 0.22 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 1.95 | 2.07 | 0.11 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 2.21 | 2.43 | 0.23 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 1.81 | 1.89 | 0.075 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.28 | 2.76 | 0.47 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 2.14 | 2.22 | 0.078 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 2.42 | 2.6 | 0.18 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.97 | 2.02 | 0.046 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.46 | 2.94 | 0.47 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 2.52 | 2.54 | 0.021 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 2.82 | 2.91 | 0.081 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 2.32 | 2.33 | 0.0075 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 2.78 | 3.18 | 0.4 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 1.88 | 2.07 | 0.19 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 2.09 | 2.37 | 0.28 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 1.76 | 1.91 | 0.15 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 2.18 | 2.64 | 0.46 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 2.09 | 2.24 | 0.16 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 2.33 | 2.56 | 0.22 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.94 | 2.07 | 0.13 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.38 | 2.82 | 0.44 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 2.49 | 2.6 | 0.11 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 2.76 | 2.9 | 0.14 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 2.31 | 2.42 | 0.1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 2.73 | 3.12 | 0.39 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 2.1 sigma 0.0436 | mean 2.22 sigma 0.071 worst 2.34 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0436 | 0.0438 | 0.00022 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.0382 | 0.0381 | -2.9e-05 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.0598 | 0.0602 | 0.0004 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.0498 | 0.0499 | 6.3e-05 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.00599 | 0.00609 | 0.0001 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00449 | 0.0043 | -0.00019 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.00812 | 0.00801 | -0.00012 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.00511 | 0.00527 | 0.00016 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.435 | 0.435 | -9.6e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.379 | 0.379 | -9.2e-06 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.504 | 0.504 | -4.2e-05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.449 | 0.449 | -9.6e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.134 | 0.134 | -0.00024 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.117 | 0.117 | 0.00032 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.156 | 0.156 | -9e-05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.13 | 0.13 | -0.00033 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.0373 | 0.0375 | 0.00022 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0316 | 0.0318 | 0.0002 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.0454 | 0.0451 | -0.00022 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.0368 | 0.0367 | -3.8e-05 | 10 nA | 10.0 | PASS |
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
| energy (info, not held) | tt_27C_L0.9_H0.9 | 20.8 | 21.6 | | | 30.0 | info |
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
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 31.6 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 31.7 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.4 | 32.6 | | | 30.0 | info |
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
| energy (info, not held) | fs_27C_L0.9_H0.9 | 20.8 | 21.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 31.4 | 32.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 31.5 | 32.8 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -3.6e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -9.6e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -4.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -3.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -2.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 3.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -4.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -5.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | 1.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -1.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 4.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -3.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | 5.5e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -1.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 6.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -2.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -1.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | 4.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -9.1e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | 1.5e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -3.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -2.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -9.1e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -8.3e-11 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.02e-08 | mean 100 sigma 9.74e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00017 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0001 | 0 | -0.0001 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 4.11 | 6.685 | 1.63 |
| OUT | 8.77 | 15.57 | 1.78 |
| VDDH | 13.48 | 26.96 | 2 |
| VDDL | 0.48 | 0.7346 | 1.52 |
| VSS | 11.83 | 35.1 | 2.97 |
| INB (a_286_306#) | 4.66 | 4.682 | 1 |
| Q (a_124_1223#) | 5.72 | 5.778 | 1.01 |
| QB (a_281_1325#) | 2.94 | 2.98 | 1.01 |
| d1 (a_822_1425#) | 5.82 | 5.831 | 1 |
| d2 (a_1088_1505#) | 6.85 | 6.869 | 1 |
| d3 (a_1510_1505#) | 13.52 | 13.56 | 1 |

RC netlist at typical (information, 103 resistors): tpd 1.76 ns (C only 1.75), energy 26.9 pJ (C only 26.8).

## Output strap

Drawn on Metal1, 9.86 um wide (hand analysis: 5.28 um), 0.96 um between its ends. Extracted by Magic: **10.7 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.10 sq): 10.7 mOhm (+0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology cross_coupled --corners full --mc 40`
