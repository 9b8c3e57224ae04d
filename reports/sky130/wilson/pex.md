<!-- zapshift stamp f23aec450fb1517b  2026-12-16T18:10:26+00:00  git c3a1974fc907+dirty
     inputs (sha256): record ca807ca4019a, kit bdbbb1dee7e6, spec 67936866aa16, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 43b1876a9e3c, extracted 626616b1f5f9, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 373.1 um^2 (shifter 123.2, driver 249.9), utilisation 38 %. Extraction: 52 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.5 | 1.86 | 0.36 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.5 sigma 0.00933 | mean 1.86 sigma 0.0147 worst 1.9 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.39 | 1.75 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.65 | 2.24 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.23 | 1.53 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.54 | 1.98 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.5 | 1.86 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.73 | 2.18 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.34 | 1.65 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.59 | 2.01 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.68 | 2.05 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.89 | 2.32 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.52 | 1.85 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.73 | 2.13 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.56 | 2 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 2 | 2.87 | 0.87 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.36 | 1.73 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.75 | 2.32 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.66 | 2.11 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.95 | 2.58 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.47 | 1.85 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.78 | 2.31 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.84 | 2.29 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.1 | 2.62 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.66 | 2.05 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.91 | 2.39 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.26 | 1.54 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.47 | 1.83 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.12 | 1.37 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.38 | 1.71 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.36 | 1.66 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.55 | 1.91 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.23 | 1.49 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.44 | 1.77 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.53 | 1.84 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.71 | 2.07 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.4 | 1.68 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.58 | 1.91 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.38 | 1.73 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.63 | 2.07 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.22 | 1.52 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.55 | 1.99 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.5 | 1.86 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.74 | 2.18 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.35 | 1.66 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.63 | 2.06 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.7 | 2.07 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.93 | 2.36 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.54 | 1.87 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.79 | 2.2 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.43 | 1.83 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.95 | 2.92 | 0.97 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.25 | 1.57 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.62 | 2.1 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.52 | 1.9 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.77 | 2.43 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.35 | 1.68 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.62 | 2.06 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.67 | 2.05 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.89 | 2.33 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.52 | 1.85 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.71 | 2.11 | 0.41 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.551 | 0.558 | 0.0071 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.617 | 0.626 | 0.009 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.504 | 0.509 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.504 | 0.509 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.636 | 0.651 | 0.014 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.709 | 0.726 | 0.017 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.583 | 0.595 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.583 | 0.595 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.754 | 0.775 | 0.021 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.834 | 0.858 | 0.024 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.705 | 0.714 | 0.0087 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.705 | 0.714 | 0.0087 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.588 | 0.596 | 0.008 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.663 | 0.673 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.535 | 0.541 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.535 | 0.541 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.68 | 0.695 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.763 | 0.781 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.62 | 0.633 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.62 | 0.633 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.806 | 0.828 | 0.022 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.896 | 0.921 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.74 | 0.757 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.74 | 0.757 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.516 | 0.523 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.574 | 0.582 | 0.008 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.474 | 0.48 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.474 | 0.48 | 0.0053 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.595 | 0.609 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.66 | 0.676 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.548 | 0.56 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.548 | 0.56 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.712 | 0.726 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.776 | 0.8 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.672 | 0.679 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.672 | 0.679 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.533 | 0.54 | 0.0071 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.579 | 0.587 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.502 | 0.507 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.502 | 0.507 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.623 | 0.633 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.675 | 0.689 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.584 | 0.592 | 0.0074 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.584 | 0.592 | 0.0074 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.783 | 0.796 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.85 | 0.868 | 0.017 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.733 | 0.743 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.733 | 0.743 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.583 | 0.592 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.66 | 0.672 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.528 | 0.535 | 0.0071 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.528 | 0.535 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.671 | 0.688 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.756 | 0.776 | 0.02 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.61 | 0.624 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.61 | 0.624 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.792 | 0.815 | 0.023 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.883 | 0.91 | 0.027 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.724 | 0.743 | 0.02 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.724 | 0.743 | 0.02 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.823 | 0.499 | -0.32 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.271 | 0.67 | 0.4 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.959 | 0.841 | -0.12 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 2.32 | 2.76 | 0.44 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.947 | 0.639 | -0.31 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.707 | 0.0855 | -0.62 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.02 | 0.856 | -0.17 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.07 | 2.27 | 0.21 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.15 | 0.787 | -0.36 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 1.07 | 0.542 | -0.53 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.18 | 0.91 | -0.27 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.94 | 1.87 | -0.069 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.669 | 0.312 | -0.36 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.56 | 2 | 1.4 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.954 | 0.897 | -0.057 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.67 | 3.49 | 0.82 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.851 | 0.55 | -0.3 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.351 | 0.418 | 0.068 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 1.01 | 0.892 | -0.12 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 2.27 | 2.74 | 0.47 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 1.09 | 0.736 | -0.35 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.913 | 0.344 | -0.57 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 1.16 | 0.919 | -0.24 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 2.05 | 2.12 | 0.072 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.913 | 0.589 | -0.32 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.667 | 0.0431 | -0.62 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.975 | 0.803 | -0.17 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 2.08 | 2.25 | 0.17 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.01 | 0.686 | -0.33 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.904 | 0.353 | -0.55 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.05 | 0.835 | -0.21 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.92 | 1.93 | 0.012 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.2 | 0.82 | -0.38 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.17 | 0.657 | -0.51 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.21 | 0.914 | -0.3 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.87 | 1.68 | -0.19 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.92 | 0.707 | -0.21 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.74 | 0.234 | -0.51 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.965 | 0.872 | -0.092 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.23 | 2.59 | 0.37 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 1 | 0.738 | -0.27 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.919 | 0.455 | -0.46 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.03 | 0.865 | -0.16 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.05 | 2.19 | 0.14 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.19 | 0.813 | -0.38 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.16 | 0.647 | -0.52 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.2 | 0.906 | -0.29 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.99 | 1.84 | -0.15 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.563 | 0.0772 | -0.49 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.04 | 3.37 | 2.3 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.907 | 0.698 | -0.21 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 2.62 | 3.18 | 0.56 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.8 | 0.347 | -0.45 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.198 | 0.905 | 0.71 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.98 | 0.766 | -0.21 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.19 | 2.47 | 0.28 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.05 | 0.64 | -0.41 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.848 | 0.183 | -0.66 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.13 | 0.848 | -0.28 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 1.94 | 1.92 | -0.012 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.959 sigma 0.0618 | mean 0.602 sigma 0.111 worst 0.895 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.218 | 0.284 | 0.065 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.248 | 0.265 | 0.017 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.116 | 0.271 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.175 | 0.231 | 0.056 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.3 | 0.357 | 0.057 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.217 | 0.336 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.156 | 0.393 | 0.24 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.155 | 0.378 | 0.22 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.212 | 0.412 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.281 | 0.279 | -0.0022 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.198 | 0.397 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.316 | 0.378 | 0.062 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.0425 | 0.165 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.105 | 0.177 | 0.073 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.118 | 0.197 | 0.079 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.147 | 0.147 | -6.7e-05 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.615 | 0.705 | 0.09 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.541 | 0.719 | 0.18 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.696 | 0.753 | 0.056 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.696 | 0.783 | 0.087 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.7 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.8 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 27.1 | 28.3 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.6 | 27.6 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 27 | 28.1 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.8 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.9 | 28.1 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27.2 | 28.5 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.7 | 27.8 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.9 | 28 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 27.1 | 28.3 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.7 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.8 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 27.1 | 28.3 | 1.2 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32.7 | 34.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.7 | 34.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 33 | 34.5 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 33 | 34.6 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 32.4 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.5 | 22.4 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.9 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.9 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.5 | 22.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.6 | 34.1 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.7 | 34.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.8 | 34.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.9 | 34.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.9 | 22.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.6 | 22.5 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.7 | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.8 | 34.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 33 | 34.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 33.1 | 34.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.4 | 22.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.5 | 33.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.7 | 34.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.7 | 34.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 33 | 34.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 33 | 34.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -5.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -5.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -1.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -9.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -9.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -9.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -8.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.74e-09 | mean 100 sigma 6.39e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00019 | 0.0002 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 97.1 | 99.7 | 2.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 88.2 | 90.8 | 2.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 106 | 108 | 2.6 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 88.2 | 90.8 | 2.6 | 100 % | (text) | PASS |
| vstress | tt_27C_L1_H1 | 97 | 99.6 | 2.6 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 88.2 | 90.7 | 2.5 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 106 | 108 | 2.6 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 88.2 | 90.7 | 2.5 | 100 % | (text) | PASS |
| vstress | tt_125C_L1_H1 | 96.6 | 99 | 2.4 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 87.7 | 90 | 2.3 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 106 | 108 | 2.4 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 87.7 | 90 | 2.3 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1_H1 | 97.6 | 100 | 2.8 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 88.5 | 91.4 | 2.9 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 88.5 | 91.4 | 2.9 | 100 % | (text) | PASS |
| vstress | ss_27C_L1_H1 | 97.6 | 100 | 2.7 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 88.6 | 91.2 | 2.6 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 88.6 | 91.2 | 2.6 | 100 % | (text) | PASS |
| vstress | ss_125C_L1_H1 | 97.2 | 99.7 | 2.5 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 88.2 | 90.7 | 2.5 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 106 | 109 | 2.7 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 88.2 | 90.7 | 2.5 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1_H1 | 96.5 | 98.9 | 2.4 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 105 | 107 | 2.5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | ff_27C_L1_H1 | 96.3 | 98.8 | 2.5 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 87.7 | 90.1 | 2.4 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 105 | 107 | 2.4 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 87.7 | 90.1 | 2.4 | 100 % | (text) | PASS |
| vstress | ff_125C_L1_H1 | 95.9 | 98.2 | 2.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 87.1 | 89.4 | 2.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 105 | 107 | 2.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 87.1 | 89.4 | 2.3 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1_H1 | 96.6 | 99.1 | 2.5 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 105 | 108 | 2.5 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | sf_27C_L1_H1 | 96.6 | 99 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 87.7 | 90.1 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 105 | 108 | 2.4 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 87.7 | 90.1 | 2.4 | 100 % | (text) | PASS |
| vstress | sf_125C_L1_H1 | 96.2 | 98.4 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 87.3 | 89.5 | 2.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 105 | 107 | 2.3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 87.3 | 89.5 | 2.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1_H1 | 97.4 | 100 | 2.8 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 88.6 | 91.5 | 2.9 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 88.6 | 91.5 | 2.9 | 100 % | (text) | PASS |
| vstress | fs_27C_L1_H1 | 97.4 | 100 | 2.8 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 88.6 | 91.3 | 2.7 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 88.6 | 91.3 | 2.7 | 100 % | (text) | PASS |
| vstress | fs_125C_L1_H1 | 96.9 | 99.5 | 2.6 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 88.1 | 90.7 | 2.6 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 106 | 108 | 2.7 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 88.1 | 90.7 | 2.6 | 100 % | (text) | PASS |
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
| IN | 2.97 | 4.816 | 1.62 |
| OUT | 30.84 | 54.3 | 1.76 |
| VDDH | 59.22 | 92.65 | 1.56 |
| VDDL | 0.92 | 1.269 | 1.38 |
| VSS | 49.05 | 108.5 | 2.21 |
| INB (a_181_185#) | 4.40 | 4.43 | 1.01 |
| X (a_911_1227#) | 2.57 | 2.575 | 1 |
| Y (a_219_1130#) | 7.43 | 7.429 | 1 |
| Z (a_1187_1227#) | 6.61 | 6.677 | 1.01 |
| ZB (a_1363_1130#) | 2.42 | 2.434 | 1 |
| d1 (a_2145_601#) | 3.33 | 3.344 | 1 |
| d2 (a_2421_103#) | 7.69 | 7.758 | 1.01 |
| d3 (a_2697_123#) | 25.97 | 26.17 | 1.01 |

RC netlist at typical (information, 280 resistors): tpd 1.95 ns (C only 1.86), energy 28.2 pJ (C only 27.9).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.96 um between its ends. Extracted by Magic: **46.4 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.37 sq): 46.4 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology wilson --corners full --mc 40`
