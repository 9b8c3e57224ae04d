<!-- zapshift stamp 627e648b39847d34  2026-12-16T18:38:50+00:00  git 5fcef002c1b0+dirty
     inputs (sha256): record 63455055f5f5, kit 80d9a82cf267, spec 67936866aa16, kit_base:sky130.yaml bdbbb1dee7e6, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 4cf7f2a2045f, extracted 8627482338cd, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sky130_5v

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 344.8 um^2 (shifter 111.1, driver 233.6), utilisation 34 %. Extraction: 37 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.03 | 1.41 | 0.38 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.03 sigma 0.00623 | mean 1.41 sigma 0.00827 worst 1.42 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 0.919 | 1.27 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.04 | 1.45 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 0.837 | 1.15 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 0.885 | 1.17 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.03 | 1.41 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.15 | 1.59 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 0.938 | 1.28 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 0.957 | 1.3 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.18 | 1.6 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.31 | 1.79 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.09 | 1.46 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.11 | 1.49 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 0.995 | 1.4 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.14 | 1.62 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 0.896 | 1.24 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 0.97 | 1.28 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.11 | 1.55 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.26 | 1.78 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.01 | 1.39 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.04 | 1.42 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.28 | 1.76 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.43 | 1.98 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.17 | 1.59 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.19 | 1.63 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 0.863 | 1.17 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 0.958 | 1.32 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.796 | 1.07 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 0.821 | 1.1 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 0.96 | 1.3 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.06 | 1.45 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 0.887 | 1.19 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 0.902 | 1.22 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.11 | 1.48 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.21 | 1.63 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.03 | 1.36 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.04 | 1.39 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 0.91 | 1.25 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.02 | 1.41 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 0.833 | 1.13 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1 | 1.3 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.02 | 1.39 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.13 | 1.56 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 0.934 | 1.26 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.06 | 1.36 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.18 | 1.59 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.3 | 1.77 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.09 | 1.45 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.19 | 1.5 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 0.934 | 1.3 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.07 | 1.51 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 0.846 | 1.17 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 0.859 | 1.19 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.04 | 1.44 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.17 | 1.64 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 0.945 | 1.29 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 0.957 | 1.31 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.19 | 1.62 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.33 | 1.82 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.09 | 1.47 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.1 | 1.5 | 0.39 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.529 | 0.527 | -0.0015 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.549 | 0.548 | -0.001 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.513 | 0.511 | -0.0017 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.513 | 0.511 | -0.0017 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.607 | 0.604 | -0.0027 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.632 | 0.631 | -0.0019 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.588 | 0.585 | -0.0033 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.588 | 0.585 | -0.0033 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.751 | 0.745 | -0.0058 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.786 | 0.781 | -0.0043 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.725 | 0.718 | -0.007 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.725 | 0.718 | -0.0069 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.548 | 0.544 | -0.0045 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.572 | 0.567 | -0.0043 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.531 | 0.527 | -0.0044 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.531 | 0.527 | -0.0044 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.63 | 0.626 | -0.0038 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.658 | 0.655 | -0.0033 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.609 | 0.604 | -0.0042 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.609 | 0.604 | -0.0042 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.778 | 0.774 | -0.0038 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.816 | 0.814 | -0.0022 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.749 | 0.744 | -0.0049 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.749 | 0.744 | -0.0048 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.509 | 0.511 | 0.0017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.528 | 0.53 | 0.0024 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.495 | 0.496 | 0.0011 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.495 | 0.497 | 0.0012 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.585 | 0.584 | -0.0012 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.608 | 0.608 | -0.00014 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.568 | 0.566 | -0.002 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.568 | 0.566 | -0.0019 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.725 | 0.717 | -0.0076 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.756 | 0.75 | -0.006 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.701 | 0.693 | -0.0086 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.701 | 0.693 | -0.0086 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.544 | 0.543 | -0.0015 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.568 | 0.567 | -0.001 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.527 | 0.525 | -0.0018 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.527 | 0.525 | -0.0017 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.626 | 0.623 | -0.0028 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.654 | 0.652 | -0.0019 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.604 | 0.601 | -0.0034 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.604 | 0.601 | -0.0033 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.775 | 0.769 | -0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.814 | 0.809 | -0.0045 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.746 | 0.738 | -0.0074 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.746 | 0.739 | -0.0073 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.514 | 0.513 | -0.0014 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.533 | 0.532 | -0.00096 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.5 | 0.499 | -0.0016 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.5 | 0.499 | -0.0016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.59 | 0.587 | -0.0025 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.612 | 0.611 | -0.0016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.573 | 0.57 | -0.003 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.573 | 0.57 | -0.003 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.729 | 0.723 | -0.0054 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.76 | 0.756 | -0.0039 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.705 | 0.699 | -0.0065 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.705 | 0.699 | -0.0064 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.524 | 1.42 | 0.89 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.693 | 1.71 | 1 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.4 | 1.2 | 0.8 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.154 | 0.293 | 0.14 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.644 | 1.62 | 0.98 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.83 | 1.95 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.503 | 1.38 | 0.88 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.0145 | 0.542 | 0.53 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.708 | 1.75 | 1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.897 | 2.08 | 1.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.561 | 1.5 | 0.94 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.0719 | 0.714 | 0.64 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.621 | 1.67 | 1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.824 | 2.04 | 1.2 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.465 | 1.4 | 0.93 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.274 | 0.187 | -0.087 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.77 | 1.92 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.999 | 2.32 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.595 | 1.61 | 1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.074 | 0.526 | 0.45 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.869 | 2.08 | 1.2 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.11 | 2.5 | 1.4 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.685 | 1.76 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.0775 | 0.78 | 0.7 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.483 | 1.24 | 0.76 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.622 | 1.47 | 0.85 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.384 | 1.08 | 0.69 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.0515 | 0.363 | 0.31 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.576 | 1.42 | 0.84 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.73 | 1.67 | 0.94 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.461 | 1.23 | 0.77 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.051 | 0.556 | 0.51 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.61 | 1.52 | 0.91 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.761 | 1.78 | 1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.491 | 1.33 | 0.84 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.0902 | 0.677 | 0.59 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.287 | 1.03 | 0.75 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.259 | 1.02 | 0.76 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.249 | 0.958 | 0.71 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.731 | 0.638 | -0.093 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.397 | 1.23 | 0.84 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.418 | 1.3 | 0.88 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.339 | 1.12 | 0.78 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.523 | 0.275 | -0.25 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.451 | 1.36 | 0.91 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.508 | 1.48 | 0.97 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.378 | 1.22 | 0.84 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.387 | 0.0185 | -0.37 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.722 | 1.75 | 1 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.03 | 2.26 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.532 | 1.42 | 0.89 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.124 | 0.75 | 0.63 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.853 | 1.96 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 1.16 | 2.49 | 1.3 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.645 | 1.62 | 0.97 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.274 | 1.01 | 0.73 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.927 | 2.1 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 1.22 | 2.59 | 1.4 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.719 | 1.75 | 1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.367 | 1.18 | 0.82 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.653 sigma 0.0317 | mean 1.62 sigma 0.0477 worst 1.71 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.547 | 0.576 | 0.029 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.338 | 0.385 | 0.047 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.911 | 0.806 | -0.11 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.596 | 0.555 | -0.041 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.151 | 0.217 | 0.066 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.167 | 0.21 | 0.043 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.252 | 0.478 | 0.23 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.244 | 0.541 | 0.3 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.75 | 4.89 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 3.13 | 3.24 | 0.1 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.19 | 7.43 | 0.24 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.2 | 3.4 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.93 | 1.93 | -0.0007 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.32 | 1.35 | 0.026 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.82 | 2.67 | -0.15 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.58 | 1.46 | -0.12 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.5 | 0.758 | 0.26 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.385 | 0.592 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.791 | 0.974 | 0.18 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.759 | 0.896 | 0.14 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 60 | 62.4 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 60.2 | 62.7 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 60.6 | 63.1 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 59.8 | 62.1 | 2.3 | 68.9 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 60 | 62.3 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 60.4 | 62.8 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 60.2 | 62.8 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 60.5 | 63 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 60.9 | 63.5 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 60 | 62.5 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 60.3 | 62.8 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 60.7 | 63.2 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 59.9 | 62.4 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 60.2 | 62.6 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 60.6 | 63.1 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 48.3 | 50.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 73.1 | 76.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 73.2 | 76.7 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 48.5 | 50.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 73.3 | 76.6 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 73.5 | 76.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 48.8 | 50.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 73.8 | 77.1 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 74 | 77.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 48.1 | 49.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 72.8 | 75.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 73 | 76.3 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 48.3 | 50.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 73 | 76.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 73.2 | 76.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 48.6 | 50.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 73.5 | 76.6 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 73.6 | 76.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 48.5 | 50.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 73.4 | 76.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 73.5 | 77.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 48.7 | 50.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 73.6 | 77.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 73.8 | 77.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 49.1 | 51 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 74.2 | 77.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 74.3 | 77.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 48.4 | 50.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 73.1 | 76.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 73.5 | 77.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 48.5 | 50.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 73.4 | 76.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 73.7 | 77.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 48.9 | 50.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 73.9 | 77.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 74.1 | 77.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 48.2 | 50.1 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 73 | 76.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 73.1 | 76.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 48.4 | 50.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 73.3 | 76.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 73.3 | 76.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 48.8 | 50.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 73.8 | 77.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 73.8 | 77.2 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -2.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -7.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -5.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1.3e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -1.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -9.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -2.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -5.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -2.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -9.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -2.2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -3.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -3.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -2.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -3.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -5.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -4.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 3.29e-08 | mean 97.1 sigma 15.8 worst 0.00255 | | 90 % | (text) | yield 98 % FAIL |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00017 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 104 | 104 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 94.6 | 94.8 | 0.2 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 114 | 114 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 113 | 113 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 103 | 103 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 93.6 | 93.7 | 0.1 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | 90.9 | 91 | 0.1 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 109 | 110 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 109 | 109 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 104 | 105 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 94.9 | 95.2 | 0.3 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 114 | 114 | 0.4 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 113 | 113 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 103 | 103 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 93.6 | 93.8 | 0.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 112 | 112 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 90.8 | 90.9 | 0.1 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 109 | 110 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 109 | 109 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 104 | 104 | 0.3 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | 94.3 | 94.5 | 0.2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 113 | 114 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 113 | 113 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 103 | 103 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | 93.4 | 93.6 | 0.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 112 | 112 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | 90.9 | 91.1 | 0.2 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 110 | 110 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 109 | 109 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 105 | 105 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | 95.2 | 95.3 | 0.1 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 114 | 114 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 114 | 113 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 103 | 103 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | 93.8 | 93.8 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 112 | 112 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 112 | 112 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | 90.8 | 90.9 | 0.1 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 109 | 110 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 109 | 109 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 103 | 104 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 93.7 | 94 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 112 | 113 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 112 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 102 | 103 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 92.9 | 93.2 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 112 | 112 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 111 | 112 | 0.3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 90.7 | 91 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 109 | 110 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 109 | 109 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 102 | 100 | -2.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 102 | 106 | 4.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 106 | 6.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 107 | 7.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |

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
| Y (a_219_1434#) | 4.81 | 4.809 | 1 |
| Z (a_595_1531#) | 4.89 | 4.926 | 1.01 |
| ZB (a_1047_1434#) | 4.27 | 4.289 | 1 |
| d1 (a_1755_807#) | 5.92 | 5.95 | 1 |
| d2 (a_2031_487#) | 21.09 | 21.21 | 1.01 |

RC netlist at typical (information, 224 resistors): tpd 1.45 ns (C only 1.41), energy 63.1 pJ (C only 62.7).

## Output strap

Not measured: /work/main/stackup/sky130_5v.xml: stackup file not found (write it with 'python -m zapshift stackup')

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130_5v --topology wilson --corners full --mc 40`
