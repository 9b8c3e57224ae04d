<!-- zapshift stamp b63c91e96b333c9c  2026-12-16T09:23:15+00:00  git 10ad31294cab+dirty
     inputs (sha256): record 4ed61698d269, kit 1781a8098fb8, spec fdd540c8b3ca, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 07023babbb8e, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6944005893f0, gds 33a26eca7f8b, extracted 700d1b85e9d4, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 249.6 um^2 (shifter 74.4, driver 175.2), utilisation 38 %. Extraction: 42 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.4 | 1.94 | 0.54 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.4 sigma 0.0147 | mean 1.94 sigma 0.0115 worst 1.97 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.23 | 1.7 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.34 | 1.95 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.15 | 1.53 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.2 | 1.76 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.4 | 1.94 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.54 | 2.23 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.3 | 1.74 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.36 | 1.98 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.71 | 2.33 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.89 | 2.66 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.58 | 2.09 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.64 | 2.32 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.45 | 2.05 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.57 | 2.37 | 0.8 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.36 | 1.84 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.43 | 2.16 | 0.73 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.64 | 2.33 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.8 | 2.69 | 0.89 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.54 | 2.08 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.62 | 2.42 | 0.8 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.99 | 2.76 | 0.77 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.19 | 3.16 | 0.97 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.85 | 2.47 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.94 | 2.8 | 0.86 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.08 | 1.44 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.18 | 1.63 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.02 | 1.31 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.05 | 1.46 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.23 | 1.65 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.35 | 1.88 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.15 | 1.49 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.19 | 1.66 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.51 | 2 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.67 | 2.26 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.4 | 1.8 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.45 | 1.97 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.19 | 1.67 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.3 | 1.91 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.11 | 1.5 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.17 | 1.73 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.35 | 1.9 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.5 | 2.19 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.25 | 1.71 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.32 | 1.95 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.65 | 2.28 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.84 | 2.61 | 0.77 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.52 | 2.05 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.6 | 2.29 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.29 | 1.75 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.4 | 2 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.21 | 1.57 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.25 | 1.8 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.46 | 1.99 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.6 | 2.28 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.37 | 1.79 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.41 | 2.03 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.78 | 2.38 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.96 | 2.71 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.65 | 2.14 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.71 | 2.37 | 0.66 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.51 | 0.521 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.555 | 0.566 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.489 | 0.496 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.489 | 0.496 | 0.007 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.58 | 0.595 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.632 | 0.647 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.55 | 0.558 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.55 | 0.558 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.707 | 0.719 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.76 | 0.782 | 0.022 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.668 | 0.679 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.668 | 0.679 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.64 | 0.653 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.682 | 0.695 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.611 | 0.624 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.611 | 0.624 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.721 | 0.737 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.769 | 0.787 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.686 | 0.703 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.686 | 0.703 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.851 | 0.876 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.91 | 0.936 | 0.026 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.808 | 0.832 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.808 | 0.832 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.453 | 0.459 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.475 | 0.482 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.437 | 0.443 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.437 | 0.443 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.516 | 0.524 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.548 | 0.556 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.493 | 0.5 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.493 | 0.501 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.639 | 0.65 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.687 | 0.698 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.604 | 0.613 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.604 | 0.613 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.534 | 0.54 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.561 | 0.568 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.515 | 0.521 | 0.006 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.515 | 0.521 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.603 | 0.611 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.641 | 0.649 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.576 | 0.583 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.576 | 0.583 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.737 | 0.748 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.794 | 0.806 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.696 | 0.706 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.696 | 0.706 | 0.01 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.564 | 0.575 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.609 | 0.621 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.531 | 0.542 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.531 | 0.542 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.638 | 0.653 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.69 | 0.706 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.6 | 0.614 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.6 | 0.614 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.761 | 0.783 | 0.023 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.822 | 0.846 | 0.024 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.713 | 0.735 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.713 | 0.735 | 0.022 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.494 | 1.21 | 0.71 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.329 | 1.73 | 1.4 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.601 | 0.853 | 0.25 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.22 | 1.57 | 1.3 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.591 | 1.38 | 0.79 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.461 | 1.89 | 1.4 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.679 | 1.02 | 0.34 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.331 | 1.68 | 1.3 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.9 | 1.42 | 0.52 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.833 | 1.9 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.945 | 1.07 | 0.12 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.678 | 1.61 | 0.93 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.535 | 1.61 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.25 | 2.37 | 2.1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.729 | 1.1 | 0.38 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.193 | 2.1 | 1.9 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.665 | 1.79 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.424 | 2.53 | 2.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.836 | 1.28 | 0.45 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.351 | 2.19 | 1.8 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 1.03 | 1.83 | 0.8 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.865 | 2.51 | 1.6 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 1.15 | 1.33 | 0.18 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.783 | 2.07 | 1.3 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.535 | 0.826 | 0.29 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.435 | 1.2 | 0.76 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.604 | 0.568 | -0.036 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.343 | 1.06 | 0.72 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.617 | 0.973 | 0.36 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.541 | 1.35 | 0.81 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.668 | 0.703 | 0.035 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.43 | 1.17 | 0.74 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.893 | 1 | 0.11 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.87 | 1.35 | 0.48 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.906 | 0.745 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.724 | 1.12 | 0.4 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.319 | 1.26 | 0.94 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.172 | 1.73 | 1.6 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.418 | 0.936 | 0.52 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.0946 | 1.53 | 1.4 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.398 | 1.43 | 1 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.285 | 1.89 | 1.6 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.478 | 1.1 | 0.62 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.198 | 1.63 | 1.4 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.667 | 1.51 | 0.84 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.61 | 1.94 | 1.3 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.708 | 1.19 | 0.48 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.513 | 1.59 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.695 | 1.13 | 0.43 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.506 | 1.71 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.82 | 0.736 | -0.084 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.383 | 1.56 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.813 | 1.29 | 0.48 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.659 | 1.87 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.916 | 0.887 | -0.029 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.507 | 1.68 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.17 | 1.28 | 0.11 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 1.09 | 1.82 | 0.73 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.22 | 0.9 | -0.32 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.893 | 1.57 | 0.67 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.589 sigma 0.0835 | mean 1.37 sigma 0.0996 worst 1.53 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0868 | 0.292 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.0782 | 0.288 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.104 | 0.297 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.0961 | 0.29 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.0638 | 0.262 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0638 | 0.263 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.064 | 0.262 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.0616 | 0.261 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.403 | 0.617 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.356 | 0.571 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.463 | 0.677 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.438 | 0.615 | 0.18 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.148 | 0.363 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.135 | 0.349 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.174 | 0.38 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.162 | 0.359 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.0843 | 0.275 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0811 | 0.274 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.0895 | 0.278 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.0829 | 0.275 | 0.19 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.1 | 27.1 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.4 | 27.4 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 25.9 | 26.8 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 25.9 | 26.9 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.1 | 27.2 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.4 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.1 | 27 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.1 | 27.1 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.3 | 27.4 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.2 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.4 | 27.5 | 1.1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 20.9 | 21.6 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.2 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 20.7 | 21.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.7 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 20.7 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.6 | 34.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 20.9 | 21.6 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | 2.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | 2.6e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | 1.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -1.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -7.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -7.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -1.8e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -5.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -2.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | 1.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | 1.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | 3.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 1.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | 3e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -3.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | 2.8e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -3.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | 5.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | 1.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | 3.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | 4.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | 9.5e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.5e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 9.36e-09 | mean 100 sigma 5.14e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00017 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0003 | 0.0002 | -0.0001 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 5.66 | 9.784 | 1.73 |
| OUT | 9.25 | 16.45 | 1.78 |
| VDDH | 13.74 | 27.48 | 2 |
| VDDL | 0.44 | 0.6663 | 1.5 |
| VSS | 11.18 | 36.59 | 3.27 |
| A1 (a_165_1327#) | 2.69 | 2.694 | 1 |
| A2 (a_579_1407#) | 1.44 | 1.444 | 1 |
| INB (a_286_306#) | 6.03 | 6.043 | 1 |
| Q (a_233_1225#) | 4.00 | 4.031 | 1.01 |
| QB (a_431_1305#) | 6.17 | 6.21 | 1.01 |
| d1 (a_1714_1127#) | 4.84 | 4.856 | 1 |
| d2 (a_1980_1127#) | 12.67 | 12.7 | 1 |

RC netlist at typical (information, 118 resistors): tpd 1.95 ns (C only 1.94), energy 27.3 pJ (C only 27.2).

## Output strap

Drawn on Metal1, 12.98 um wide (hand analysis: 5.28 um), 0.76 um between its ends. Extracted by Magic: **6.4 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.06 sq): 6.4 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology split_input --corners full --mc 40`
