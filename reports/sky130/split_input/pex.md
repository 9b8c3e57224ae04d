<!-- zapshift stamp ce63de10f1eb7739  2026-12-16T14:38:38+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): record 14ab6dea1b31, kit bdbbb1dee7e6, spec 67936866aa16, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 50d0162983c5, extracted 0e58736700e8, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 414.2 um^2 (shifter 124.9, driver 289.3), utilisation 34 %. Extraction: 43 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.27 | 1.55 | 0.28 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.27 sigma 0.00537 | mean 1.55 sigma 0.00821 worst 1.56 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.15 | 1.41 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.31 | 1.63 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.04 | 1.26 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.16 | 1.42 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.27 | 1.55 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.43 | 1.76 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.15 | 1.39 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.25 | 1.53 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.45 | 1.76 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.62 | 1.97 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.33 | 1.6 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.41 | 1.71 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.26 | 1.56 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.46 | 1.83 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.13 | 1.39 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.28 | 1.59 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.39 | 1.71 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.58 | 1.98 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.25 | 1.53 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.37 | 1.7 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.58 | 1.94 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.78 | 2.19 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.44 | 1.76 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.54 | 1.89 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.06 | 1.28 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.2 | 1.46 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.973 | 1.15 | 0.17 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.07 | 1.28 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.17 | 1.4 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.31 | 1.58 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.07 | 1.27 | 0.19 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.15 | 1.38 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.34 | 1.59 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.48 | 1.78 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.24 | 1.45 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.3 | 1.54 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.15 | 1.4 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.31 | 1.62 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.04 | 1.25 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.16 | 1.42 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.28 | 1.55 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.44 | 1.77 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.16 | 1.4 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.26 | 1.54 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.47 | 1.77 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.64 | 1.99 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.35 | 1.61 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.43 | 1.73 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.16 | 1.43 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.34 | 1.68 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.05 | 1.27 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.18 | 1.46 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.27 | 1.56 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.44 | 1.79 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.15 | 1.4 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.25 | 1.54 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.44 | 1.75 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.61 | 1.97 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.32 | 1.59 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.39 | 1.7 | 0.3 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.569 | 0.575 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.637 | 0.645 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.52 | 0.527 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.52 | 0.527 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.657 | 0.67 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.732 | 0.748 | 0.016 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.606 | 0.612 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.605 | 0.612 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.806 | 0.813 | 0.007 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.87 | 0.882 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.759 | 0.764 | 0.0053 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.759 | 0.764 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.607 | 0.614 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.685 | 0.694 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.552 | 0.558 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.552 | 0.558 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.702 | 0.716 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.788 | 0.804 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.64 | 0.651 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.64 | 0.651 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.846 | 0.856 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.922 | 0.946 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.793 | 0.801 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.793 | 0.801 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.533 | 0.538 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.593 | 0.6 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.497 | 0.507 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.497 | 0.507 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.614 | 0.627 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.681 | 0.696 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.579 | 0.587 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.579 | 0.587 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.769 | 0.774 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.825 | 0.832 | 0.007 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.726 | 0.73 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.726 | 0.73 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.573 | 0.58 | 0.007 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.62 | 0.629 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.539 | 0.545 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.539 | 0.545 | 0.006 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.67 | 0.677 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.726 | 0.736 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.628 | 0.635 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.628 | 0.635 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.842 | 0.849 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.914 | 0.923 | 0.0089 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.789 | 0.793 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.789 | 0.793 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.602 | 0.611 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.683 | 0.694 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.546 | 0.552 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.546 | 0.552 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.694 | 0.709 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.782 | 0.801 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.63 | 0.643 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.63 | 0.643 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.816 | 0.838 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.91 | 0.937 | 0.027 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.746 | 0.764 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.746 | 0.764 | 0.019 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.327 | 0.368 | 0.042 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.39 | 0.519 | 0.13 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.308 | 0.289 | -0.018 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.812 | 0.995 | 0.18 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.227 | 0.199 | -0.028 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.228 | 0.254 | 0.025 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.239 | 0.169 | -0.07 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.643 | 0.737 | 0.094 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.22 | 0.084 | -0.14 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.187 | 0.0735 | -0.11 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.249 | 0.0875 | -0.16 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.561 | 0.533 | -0.028 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.336 | 0.474 | 0.14 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.434 | 0.682 | 0.25 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.308 | 0.382 | 0.074 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.948 | 1.29 | 0.34 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.198 | 0.262 | 0.064 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.208 | 0.336 | 0.13 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.213 | 0.237 | 0.024 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.716 | 0.949 | 0.23 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.138 | 0.0925 | -0.046 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.0945 | 0.0715 | -0.023 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.181 | 0.117 | -0.064 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.558 | 0.66 | 0.1 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.365 | 0.28 | -0.085 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.407 | 0.403 | -0.004 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.351 | 0.206 | -0.14 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.762 | 0.779 | 0.016 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.284 | 0.124 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.282 | 0.18 | -0.1 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.293 | 0.0855 | -0.21 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.626 | 0.552 | -0.075 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.305 | 0.031 | -0.27 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.282 | 0.0445 | -0.24 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.325 | 0.0115 | -0.31 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.585 | 0.384 | -0.2 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.332 | 0.366 | 0.033 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.396 | 0.502 | 0.11 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.308 | 0.291 | -0.017 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.771 | 0.935 | 0.16 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.257 | 0.23 | -0.027 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.278 | 0.295 | 0.018 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.256 | 0.192 | -0.064 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.647 | 0.738 | 0.091 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.273 | 0.148 | -0.13 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.27 | 0.163 | -0.11 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.284 | 0.134 | -0.15 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.604 | 0.586 | -0.017 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.361 | 0.414 | 0.053 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.455 | 0.624 | 0.17 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.332 | 0.315 | -0.017 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.943 | 1.17 | 0.23 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.226 | 0.196 | -0.029 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.226 | 0.262 | 0.036 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.243 | 0.165 | -0.078 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.695 | 0.805 | 0.11 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.189 | 0.0395 | -0.15 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.135 | 0.0125 | -0.12 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.232 | 0.0555 | -0.18 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.553 | 0.518 | -0.035 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.226 sigma 0.0481 | mean 0.195 sigma 0.0647 worst 0.344 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.513 | 0.496 | -0.017 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.316 | 0.372 | 0.056 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.609 | 0.669 | 0.061 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.358 | 0.437 | 0.079 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.196 | 0.274 | 0.078 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.143 | 0.186 | 0.043 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.202 | 0.33 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.169 | 0.367 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 3.29 | 3.44 | 0.15 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 2.22 | 2.31 | 0.093 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 4.93 | 5 | 0.07 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 2.22 | 2.42 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.89 | 1.82 | -0.07 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.39 | 1.33 | -0.063 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.51 | 2.46 | -0.052 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.43 | 1.33 | -0.098 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.416 | 0.61 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.407 | 0.535 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.446 | 0.687 | 0.24 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.438 | 0.64 | 0.2 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.2 | 27.1 | 0.9 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.4 | 27.3 | 0.92 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.6 | 27.6 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.1 | 27 | 0.85 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.3 | 27.1 | 0.86 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.5 | 27.4 | 0.9 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.3 | 27.3 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.2 | 27.1 | 0.89 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.4 | 27.3 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.6 | 27.6 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.1 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.3 | 27.3 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.6 | 27.5 | 0.98 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.8 | 32.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.8 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.2 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.2 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.1 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.5 | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.4 | 33.6 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -6.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -3.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -6.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -9.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -9.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -9.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.46e-09 | mean 100 sigma 3.55e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.0002 | 0.00021 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 92.6 | 94.7 | 2.1 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 83.5 | 86.3 | 2.8 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 102 | 104 | 2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 83.5 | 86.2 | 2.7 | 100 % | (text) | PASS |
| vstress | tt_27C_L1_H1 | 92.5 | 94.5 | 2 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 83.4 | 85.7 | 2.3 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 102 | 104 | 2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 83.4 | 85.7 | 2.3 | 100 % | (text) | PASS |
| vstress | tt_125C_L1_H1 | 92.4 | 94.3 | 1.9 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 83.3 | 85.4 | 2.1 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 101 | 103 | 2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 83.3 | 85.4 | 2.1 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1_H1 | 92.7 | 95.5 | 2.8 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 83.6 | 87.1 | 3.5 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 102 | 104 | 2.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 83.6 | 87.1 | 3.5 | 100 % | (text) | PASS |
| vstress | ss_27C_L1_H1 | 92.6 | 95.1 | 2.5 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 83.6 | 86.5 | 2.9 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 102 | 104 | 2.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 83.6 | 86.5 | 2.9 | 100 % | (text) | PASS |
| vstress | ss_125C_L1_H1 | 92.6 | 94.8 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 83.5 | 85.7 | 2.2 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 102 | 104 | 2.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 83.5 | 85.7 | 2.2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1_H1 | 92.4 | 94.3 | 1.9 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 83.4 | 85.5 | 2.1 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 101 | 103 | 1.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 83.4 | 85.5 | 2.1 | 100 % | (text) | PASS |
| vstress | ff_27C_L1_H1 | 92.2 | 94.1 | 1.9 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 83.3 | 85.1 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 101 | 103 | 1.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 83.3 | 85.1 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_125C_L1_H1 | 92.2 | 94 | 1.8 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 83.2 | 84.9 | 1.7 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 101 | 103 | 1.6 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 83.2 | 84.9 | 1.7 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1_H1 | 92.7 | 95 | 2.3 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 83.7 | 86.1 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 102 | 104 | 2.3 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 83.7 | 86.1 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L1_H1 | 92.6 | 94.9 | 2.3 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 83.6 | 86 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 102 | 104 | 2.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 83.6 | 85.9 | 2.3 | 100 % | (text) | PASS |
| vstress | sf_125C_L1_H1 | 92.5 | 94.7 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 83.5 | 85.7 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 102 | 104 | 2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 83.5 | 85.7 | 2.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1_H1 | 92.4 | 94.7 | 2.3 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 83.4 | 86.4 | 3 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 102 | 103 | 1.9 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 83.4 | 86.4 | 3 | 100 % | (text) | PASS |
| vstress | fs_27C_L1_H1 | 92.3 | 94.2 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 83.3 | 85.8 | 2.5 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 101 | 103 | 1.8 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 83.3 | 85.8 | 2.5 | 100 % | (text) | PASS |
| vstress | fs_125C_L1_H1 | 92.2 | 94 | 1.8 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 83.1 | 85 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 101 | 103 | 1.7 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 83.1 | 85 | 1.9 | 100 % | (text) | PASS |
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
| IN | 5.08 | 8.176 | 1.61 |
| OUT | 29.85 | 52.17 | 1.75 |
| VDDH | 53.38 | 83.2 | 1.56 |
| VDDL | 1.07 | 1.513 | 1.41 |
| VSS | 47.43 | 103.5 | 2.18 |
| A1 (a_161_1774#) | 2.70 | 2.699 | 1 |
| A2 (a_871_1774#) | 1.86 | 1.859 | 1 |
| INB (a_167_185#) | 5.37 | 5.397 | 1.01 |
| Q (a_495_1677#) | 6.36 | 6.438 | 1.01 |
| QB (a_319_1774#) | 6.68 | 6.756 | 1.01 |
| d1 (a_1795_1774#) | 3.96 | 3.978 | 1 |
| d2 (a_2071_1774#) | 7.46 | 7.506 | 1.01 |
| d3 (a_2347_1774#) | 23.38 | 23.55 | 1.01 |

RC netlist at typical (information, 251 resistors): tpd 1.62 ns (C only 1.55), energy 27.5 pJ (C only 27.3).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 2.85 um between its ends. Extracted by Magic: **67.6 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.54 sq): 67.6 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology split_input --corners full --mc 40`
