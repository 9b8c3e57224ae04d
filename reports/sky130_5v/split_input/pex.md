<!-- zapshift stamp c53247135ec1dd20  2026-12-16T18:24:49+00:00  git 5fcef002c1b0+dirty
     inputs (sha256): record db235d2719ae, kit 80d9a82cf267, spec 67936866aa16, kit_base:sky130.yaml bdbbb1dee7e6, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 7de87bfe7f66, extracted 222601086117, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sky130_5v

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 353.1 um^2 (shifter 112.1, driver 241.0), utilisation 33 %. Extraction: 37 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.12 | 1.43 | 0.31 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.12 sigma 0.00266 | mean 1.43 sigma 0.00373 worst 1.44 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.01 | 1.28 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.1 | 1.41 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 0.94 | 1.19 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.03 | 1.32 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.12 | 1.43 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.22 | 1.57 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.05 | 1.33 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.13 | 1.45 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.31 | 1.66 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.42 | 1.81 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.23 | 1.55 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.3 | 1.66 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.08 | 1.39 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.19 | 1.55 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1 | 1.28 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.11 | 1.45 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.21 | 1.55 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.32 | 1.71 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.12 | 1.43 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.22 | 1.58 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.41 | 1.8 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.54 | 1.98 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.31 | 1.67 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.4 | 1.81 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 0.941 | 1.19 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.02 | 1.3 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.885 | 1.11 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 0.956 | 1.22 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.05 | 1.33 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.13 | 1.44 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 0.985 | 1.24 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.05 | 1.34 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.22 | 1.54 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.31 | 1.67 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.15 | 1.44 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.21 | 1.54 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.03 | 1.31 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.13 | 1.45 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 0.957 | 1.21 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.07 | 1.37 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.15 | 1.46 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.26 | 1.61 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.07 | 1.35 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.17 | 1.51 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.35 | 1.7 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.46 | 1.86 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.26 | 1.58 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.35 | 1.73 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 0.993 | 1.27 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.08 | 1.4 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 0.928 | 1.18 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.01 | 1.3 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.1 | 1.41 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.2 | 1.54 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.03 | 1.31 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.1 | 1.42 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.28 | 1.63 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.38 | 1.77 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.2 | 1.52 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.27 | 1.62 | 0.35 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.529 | 0.528 | -0.00092 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.549 | 0.549 | -0.00053 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.513 | 0.512 | -0.0011 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.513 | 0.512 | -0.0011 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.607 | 0.605 | -0.002 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.633 | 0.632 | -0.0011 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.588 | 0.586 | -0.0024 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.588 | 0.586 | -0.0024 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.752 | 0.747 | -0.0047 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.786 | 0.783 | -0.0032 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.725 | 0.72 | -0.0057 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.725 | 0.72 | -0.0058 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.549 | 0.545 | -0.0039 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.572 | 0.568 | -0.0037 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.531 | 0.528 | -0.0038 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.531 | 0.528 | -0.0038 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.63 | 0.627 | -0.003 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.658 | 0.656 | -0.0025 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.609 | 0.606 | -0.0034 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.609 | 0.606 | -0.0034 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.779 | 0.776 | -0.0026 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.817 | 0.816 | -0.001 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.75 | 0.746 | -0.0036 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.75 | 0.746 | -0.0036 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.509 | 0.512 | 0.0022 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.528 | 0.531 | 0.003 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.496 | 0.497 | 0.0018 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.495 | 0.497 | 0.0019 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.585 | 0.585 | -0.00039 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.608 | 0.609 | 0.00064 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.569 | 0.567 | -0.0011 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.568 | 0.567 | -0.001 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.726 | 0.719 | -0.0064 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.757 | 0.752 | -0.0049 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.702 | 0.694 | -0.0073 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.702 | 0.694 | -0.0073 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.544 | 0.543 | -0.00094 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.568 | 0.567 | -0.00049 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.527 | 0.526 | -0.0012 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.527 | 0.526 | -0.0012 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.626 | 0.624 | -0.002 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.655 | 0.653 | -0.0012 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.605 | 0.602 | -0.0026 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.605 | 0.602 | -0.0027 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.776 | 0.77 | -0.0051 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.814 | 0.811 | -0.0034 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.746 | 0.74 | -0.0062 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.746 | 0.74 | -0.0061 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.514 | 0.513 | -0.00086 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.533 | 0.532 | -0.0004 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.5 | 0.499 | -0.0011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.5 | 0.499 | -0.00097 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.59 | 0.589 | -0.0016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.613 | 0.612 | -0.00082 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.573 | 0.571 | -0.0021 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.573 | 0.571 | -0.0021 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.729 | 0.725 | -0.0042 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.76 | 0.758 | -0.0027 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.706 | 0.701 | -0.0051 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.706 | 0.701 | -0.0051 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 2.06 | 2.98 | 0.91 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 2.25 | 3.28 | 1 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 1.94 | 2.77 | 0.83 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 2.1 | 3 | 0.9 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 2.26 | 3.29 | 1 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 2.44 | 3.58 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 2.13 | 3.08 | 0.95 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.25 | 3.23 | 0.99 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 2.6 | 3.81 | 1.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 2.78 | 4.11 | 1.3 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 2.46 | 3.59 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 2.52 | 3.67 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 2.31 | 3.31 | 0.99 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 2.55 | 3.69 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 2.16 | 3.06 | 0.9 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.38 | 3.38 | 1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 2.53 | 3.65 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 2.75 | 4.01 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 2.37 | 3.41 | 1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 2.53 | 3.62 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 2.88 | 4.23 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 3.11 | 4.58 | 1.5 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 2.72 | 3.97 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 2.81 | 4.09 | 1.3 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 1.81 | 2.66 | 0.85 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.96 | 2.91 | 0.95 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 1.7 | 2.48 | 0.78 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.81 | 2.62 | 0.81 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.99 | 2.93 | 0.94 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 2.14 | 3.18 | 1 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.88 | 2.75 | 0.87 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.95 | 2.84 | 0.89 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 2.31 | 3.4 | 1.1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 2.46 | 3.66 | 1.2 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 2.19 | 3.2 | 1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 2.22 | 3.24 | 1 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 2.1 | 2.98 | 0.88 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 2.29 | 3.26 | 0.97 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 1.98 | 2.79 | 0.81 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.08 | 2.92 | 0.83 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 2.32 | 3.32 | 0.99 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 2.5 | 3.59 | 1.1 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 2.19 | 3.11 | 0.92 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.26 | 3.18 | 0.93 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 2.69 | 3.88 | 1.2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 2.89 | 4.17 | 1.3 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 2.54 | 3.66 | 1.1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 2.56 | 3.66 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 2.03 | 2.98 | 0.95 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 2.23 | 3.32 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 1.9 | 2.76 | 0.86 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 2.12 | 3.09 | 0.96 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 2.2 | 3.26 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 2.38 | 3.57 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 2.07 | 3.05 | 0.97 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.23 | 3.27 | 1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 2.5 | 3.74 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 2.67 | 4.04 | 1.4 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 2.37 | 3.53 | 1.2 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 2.47 | 3.66 | 1.2 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 2.26 sigma 0.0162 | mean 3.28 sigma 0.023 worst 3.34 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.526 | 0.54 | 0.013 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.329 | 0.383 | 0.054 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.89 | 0.82 | -0.07 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.57 | 0.546 | -0.024 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.114 | 0.219 | 0.1 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.133 | 0.13 | -0.0028 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.237 | 0.446 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.207 | 0.409 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.76 | 4.89 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 3.13 | 3.23 | 0.1 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.2 | 7.41 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.21 | 3.43 | 0.23 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.91 | 1.9 | -0.012 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.33 | 1.36 | 0.03 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.8 | 2.66 | -0.14 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.59 | 1.43 | -0.16 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.509 | 0.726 | 0.22 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.379 | 0.591 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.8 | 0.968 | 0.17 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.753 | 0.901 | 0.15 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 60 | 62.4 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 60.2 | 62.7 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 60.7 | 63.2 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 59.7 | 62 | 2.3 | 68.9 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 60 | 62.3 | 2.3 | 68.9 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 60.4 | 62.8 | 2.3 | 68.9 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 60.3 | 62.8 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 60.5 | 63.1 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 61.1 | 63.7 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 60.1 | 62.5 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 60.3 | 62.8 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 60.8 | 63.3 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 59.9 | 62.3 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 60.2 | 62.6 | 2.4 | 68.9 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 60.7 | 63.1 | 2.5 | 68.9 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 48.3 | 50.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 73.1 | 76.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 73.2 | 76.7 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 48.5 | 50.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 73.4 | 76.7 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 73.5 | 76.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 48.9 | 50.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 73.9 | 77.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 74.1 | 77.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 48.1 | 49.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 72.8 | 75.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 72.9 | 76.2 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 48.3 | 50 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 73 | 76.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 73.2 | 76.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 48.7 | 50.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 73.6 | 76.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 73.7 | 77 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 48.5 | 50.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 73.5 | 77 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 73.6 | 77.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 48.7 | 50.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 73.8 | 77.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 73.9 | 77.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 49.1 | 51.1 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 74.4 | 78 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 74.5 | 78.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 48.3 | 50.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 73.2 | 76.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 73.4 | 77 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 48.5 | 50.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 73.5 | 76.8 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 73.7 | 77.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 48.9 | 50.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 74 | 77.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 74.2 | 77.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 48.2 | 50 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 73 | 76.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 73.1 | 76.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 48.4 | 50.2 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 73.3 | 76.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 73.4 | 76.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 48.8 | 50.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 73.9 | 77.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 73.9 | 77.3 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -7.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -5.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1.3e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -2.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -8.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -5.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -9.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -2.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -2.2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -3.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -2.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -3.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2.5e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -5.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -5.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -9.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -4.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 8.64e-09 | mean 100 sigma 9.71e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00017 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 96.4 | 96.6 | 0.2 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 87.2 | 87.9 | 0.7 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 106 | 106 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 106 | 105 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 96.5 | 96.5 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 87.3 | 87.4 | 0.1 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 106 | 106 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 106 | 105 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 96.6 | 96.6 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 87.3 | 87.2 | -0.1 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 106 | 106 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 106 | 106 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 96.3 | 97.3 | 1 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 87.2 | 88.7 | 1.5 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 106 | 106 | 0.5 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 105 | 105 | -0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 96.5 | 96.9 | 0.4 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 87.3 | 88.3 | 1 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 106 | 106 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 106 | 105 | -0.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 96.6 | 96.6 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 87.3 | 87.7 | 0.4 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 106 | 106 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 106 | 105 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 96.5 | 96.3 | -0.2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 87.2 | 87.2 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 106 | 106 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 106 | 105 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 96.6 | 96.5 | -0.1 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 87.3 | 87.2 | -0.1 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 106 | 106 | -0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 106 | 105 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 96.7 | 96.6 | -0.1 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 87.3 | 87.2 | -0.1 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 106 | 106 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 106 | 106 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 96.6 | 97 | 0.4 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 87.3 | 88.5 | 1.2 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 106 | 106 | -0.4 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 106 | 105 | -0.6 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 96.8 | 96.4 | -0.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 87.5 | 88 | 0.5 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 106 | 106 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 106 | 105 | -0.5 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 96.9 | 96.5 | -0.4 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 87.6 | 87.4 | -0.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 106 | 106 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 106 | 105 | -0.6 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 96 | 96.3 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 86.9 | 87.4 | 0.5 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 105 | 106 | 0.3 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 105 | 105 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 96.2 | 96.5 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 87 | 87.1 | 0.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 106 | 106 | 0.3 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 105 | 106 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 96.2 | 96.6 | 0.4 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 86.9 | 87.2 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 106 | 106 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 105 | 106 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 102 | 100 | -1.9 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 4.19 | 6.992 | 1.67 |
| OUT | 27.61 | 48.09 | 1.74 |
| VDDH | 48.21 | 75.53 | 1.57 |
| VDDL | 1.34 | 1.908 | 1.43 |
| VSS | 40.80 | 92.23 | 2.26 |
| A1 (a_713_1619#) | 1.83 | 1.832 | 1 |
| A2 (a_161_1619#) | 2.29 | 2.294 | 1 |
| INB (a_167_185#) | 4.33 | 4.349 | 1 |
| Q (a_319_1619#) | 6.01 | 6.055 | 1.01 |
| QB (a_495_1522#) | 6.10 | 6.144 | 1.01 |
| d1 (a_1719_1619#) | 6.40 | 6.433 | 1 |
| d2 (a_1995_1619#) | 21.51 | 21.63 | 1.01 |

RC netlist at typical (information, 228 resistors): tpd 1.48 ns (C only 1.43), energy 63.1 pJ (C only 62.7).

## Output strap

Not measured: /work/main/stackup/sky130_5v.xml: stackup file not found (write it with 'python -m zapshift stackup')

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130_5v --topology split_input --corners full --mc 40`
