<!-- zapshift stamp 128ae001bac7122b  2026-12-16T07:25:22+00:00  git 3e79a31ac132+dirty
     inputs (sha256): record 77bb7acbafbf, kit 9a62f7b4d596, spec fdd540c8b3ca, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 07023babbb8e, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6944005893f0, gds e8e89ecdd3fb, extracted 21af6408eeaf, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 366.6 um^2 (shifter 93.3, driver 273.4), utilisation 35 %. Extraction: 40 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.27 | 1.58 | 0.3 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.28 sigma 0.00597 | mean 1.58 sigma 0.00774 worst 1.59 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.13 | 1.41 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.27 | 1.6 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.04 | 1.27 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.1 | 1.39 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.27 | 1.58 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.43 | 1.78 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.17 | 1.44 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.22 | 1.55 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.49 | 1.84 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.65 | 2.05 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.37 | 1.68 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.42 | 1.79 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.24 | 1.55 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.41 | 1.79 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.12 | 1.39 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.2 | 1.54 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.39 | 1.74 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.57 | 1.99 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.26 | 1.57 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.33 | 1.71 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.62 | 2.02 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.82 | 2.28 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.48 | 1.83 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.55 | 1.96 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.04 | 1.29 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.16 | 1.45 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.962 | 1.18 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.01 | 1.27 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.17 | 1.44 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.3 | 1.61 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.08 | 1.32 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.13 | 1.41 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.37 | 1.68 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.51 | 1.86 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.27 | 1.55 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.31 | 1.64 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.14 | 1.42 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.29 | 1.63 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.04 | 1.28 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.12 | 1.46 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.29 | 1.6 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.45 | 1.82 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.18 | 1.45 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.25 | 1.61 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.51 | 1.87 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.68 | 2.1 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.39 | 1.71 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.46 | 1.86 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.13 | 1.41 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.28 | 1.61 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.04 | 1.28 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.09 | 1.37 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.27 | 1.57 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.42 | 1.78 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.16 | 1.43 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.21 | 1.52 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.48 | 1.82 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.64 | 2.03 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.36 | 1.67 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.4 | 1.75 | 0.35 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.545 | 0.551 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.61 | 0.618 | 0.008 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.498 | 0.503 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.498 | 0.503 | 0.005 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.629 | 0.642 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.701 | 0.717 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.576 | 0.588 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.576 | 0.587 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.746 | 0.765 | 0.02 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.824 | 0.847 | 0.023 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.695 | 0.706 | 0.01 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.695 | 0.706 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.581 | 0.588 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.655 | 0.664 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.529 | 0.534 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.529 | 0.534 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.672 | 0.686 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.754 | 0.771 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.613 | 0.625 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.613 | 0.624 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.797 | 0.817 | 0.02 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.885 | 0.909 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.73 | 0.747 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.73 | 0.747 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.511 | 0.516 | 0.0057 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.568 | 0.575 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.469 | 0.474 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.469 | 0.474 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.589 | 0.602 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.653 | 0.667 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.542 | 0.553 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.542 | 0.553 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.706 | 0.717 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.768 | 0.79 | 0.022 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.666 | 0.675 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.666 | 0.675 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.522 | 0.53 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.573 | 0.579 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.491 | 0.498 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.491 | 0.498 | 0.0074 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.611 | 0.622 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.663 | 0.676 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.573 | 0.582 | 0.0087 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.573 | 0.582 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.769 | 0.781 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.835 | 0.85 | 0.015 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.72 | 0.73 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.72 | 0.73 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.576 | 0.584 | 0.0084 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.652 | 0.663 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.522 | 0.529 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.522 | 0.529 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.664 | 0.679 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.747 | 0.766 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.603 | 0.616 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.603 | 0.616 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.782 | 0.804 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.872 | 0.898 | 0.026 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.715 | 0.734 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.715 | 0.734 | 0.019 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.978 | 0.187 | -0.79 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 1.07 | 0.193 | -0.88 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.919 | 0.207 | -0.71 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 1.05 | 0.441 | -0.61 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 1.11 | 0.196 | -0.91 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 1.2 | 0.161 | -1 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.05 | 0.239 | -0.81 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 1.16 | 0.418 | -0.74 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.39 | 0.359 | -1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 1.47 | 0.297 | -1.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.32 | 0.409 | -0.91 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.4 | 0.528 | -0.87 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 1.01 | 0.08 | -0.93 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 1.13 | 0.096 | -1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.943 | 0.1 | -0.84 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 1.12 | 0.409 | -0.71 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 1.14 | 0.062 | -1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 1.25 | 0.0195 | -1.2 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 1.07 | 0.116 | -0.95 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 1.21 | 0.347 | -0.86 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 1.4 | 0.211 | -1.2 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.51 | 0.129 | -1.4 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 1.33 | 0.278 | -1.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 1.43 | 0.425 | -1 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.947 | 0.282 | -0.66 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.02 | 0.28 | -0.74 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.902 | 0.302 | -0.6 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1 | 0.479 | -0.53 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.08 | 0.309 | -0.78 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 1.16 | 0.28 | -0.88 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.04 | 0.343 | -0.69 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.12 | 0.485 | -0.64 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.36 | 0.476 | -0.89 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.44 | 0.43 | -1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.31 | 0.516 | -0.79 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.37 | 0.613 | -0.76 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.982 | 0.197 | -0.79 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 1.08 | 0.224 | -0.86 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.919 | 0.204 | -0.72 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.05 | 0.467 | -0.59 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 1.13 | 0.211 | -0.91 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 1.23 | 0.202 | -1 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.06 | 0.239 | -0.82 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.17 | 0.455 | -0.72 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.43 | 0.387 | -1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.53 | 0.343 | -1.2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.36 | 0.427 | -0.93 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.44 | 0.576 | -0.87 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.99 | 0.217 | -0.77 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.08 | 0.219 | -0.87 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.934 | 0.24 | -0.69 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 1.08 | 0.483 | -0.6 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 1.11 | 0.216 | -0.9 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 1.19 | 0.172 | -1 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.06 | 0.262 | -0.8 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 1.17 | 0.442 | -0.73 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.36 | 0.348 | -1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 1.43 | 0.274 | -1.2 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.3 | 0.405 | -0.89 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 1.38 | 0.52 | -0.86 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 1.12 sigma 0.0411 | mean 0.194 sigma 0.063 worst 0.317 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.619 | 0.488 | -0.13 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.523 | 0.344 | -0.18 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.801 | 0.692 | -0.11 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.46 | 0.364 | -0.096 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.386 | 0.104 | -0.28 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.185 | 0.128 | -0.056 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.367 | 0.191 | -0.18 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.304 | 0.24 | -0.064 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.71 | 4.71 | -0.0041 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 3.07 | 3.12 | 0.05 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.13 | 7.09 | -0.033 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.1 | 3.16 | 0.064 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 2.19 | 1.85 | -0.34 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.58 | 1.36 | -0.22 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.61 | 2.61 | -0.001 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.64 | 1.37 | -0.27 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.336 | 0.538 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.353 | 0.483 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.535 | 0.626 | 0.091 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.668 | 0.564 | -0.1 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.2 | 27.2 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.4 | 27.3 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.6 | 27.6 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.1 | 27.1 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.3 | 27.2 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.5 | 27.4 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.3 | 27.3 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.8 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.2 | 27.2 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.4 | 27.4 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.6 | 27.6 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.2 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.4 | 27.3 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.6 | 27.6 | 1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.8 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.8 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.4 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.2 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.2 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.6 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.6 | 33.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.5 | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -5.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -3.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -4.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -3.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -8.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -8.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -4.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -5.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -5.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 2.05e-10 | mean 100 sigma 1.41e-08 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00019 | 0.0002 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0003 | 0.0001 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.21 | 5.149 | 1.61 |
| OUT | 30.89 | 54.36 | 1.76 |
| VDDH | 51.04 | 79.64 | 1.56 |
| VDDL | 1.32 | 1.879 | 1.42 |
| VSS | 43.47 | 98.34 | 2.26 |
| INB (a_167_185#) | 3.51 | 3.524 | 1 |
| Q (a_219_1458#) | 5.42 | 5.448 | 1.01 |
| QB (a_325_1555#) | 4.65 | 4.685 | 1.01 |
| d1 (a_1561_1555#) | 3.33 | 3.343 | 1 |
| d2 (a_1837_1555#) | 6.75 | 6.801 | 1.01 |
| d3 (a_2113_1555#) | 23.44 | 23.61 | 1.01 |

RC netlist at typical (information, 242 resistors): tpd 1.64 ns (C only 1.58), energy 27.6 pJ (C only 27.3).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.87 um between its ends. Extracted by Magic: **44.3 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.35 sq): 44.3 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology cross_coupled --corners full --mc 40`
