<!-- zapshift stamp 4d1d4de79ded09a1  2026-12-16T14:04:57+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): record fc27b1e9f45d, kit bdbbb1dee7e6, spec 67936866aa16, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 550dce7b925a, extracted d624530f37ab, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sky130

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 431.6 um^2 (shifter 134.0, driver 297.6), utilisation 33 %. Extraction: 48 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 2.01 | 2.6 | 0.58 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 2.01 sigma 0.0249 | mean 2.6 sigma 0.0361 worst 2.69 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 2.04 | 2.65 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 3.01 | 3.96 | 0.95 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.6 | 2.05 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.73 | 2.19 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 2.01 | 2.6 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 2.65 | 3.45 | 0.8 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.66 | 2.13 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.84 | 2.29 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 2.04 | 2.61 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 2.46 | 3.17 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.86 | 2.25 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 2.04 | 2.51 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 2.52 | 3.29 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 4.13 | 5.46 | 1.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.88 | 2.42 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.96 | 2.54 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 2.41 | 3.11 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 3.34 | 4.37 | 1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.93 | 2.47 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 2.05 | 2.6 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 2.37 | 3.04 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.94 | 3.8 | 0.86 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 2.04 | 2.57 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 2.25 | 2.8 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.69 | 2.18 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 2.31 | 3.02 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.38 | 1.76 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.55 | 1.92 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.71 | 2.2 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 2.16 | 2.8 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.48 | 1.85 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.66 | 2.04 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.86 | 2.26 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 2.09 | 2.68 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.71 | 2.05 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.86 | 2.26 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.83 | 2.34 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 2.46 | 3.18 | 0.72 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.5 | 1.9 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.73 | 2.18 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.88 | 2.4 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 2.36 | 3.04 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.61 | 2.02 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.86 | 2.31 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 2.06 | 2.5 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 2.33 | 2.98 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.88 | 2.27 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 2.09 | 2.56 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 2.45 | 3.24 | 0.79 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 4.38 | 5.9 | 1.5 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.77 | 2.31 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.8 | 2.31 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 2.25 | 2.94 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 3.23 | 4.28 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.78 | 2.3 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.87 | 2.34 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 2.16 | 2.79 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 2.7 | 3.52 | 0.82 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.86 | 2.35 | 0.49 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 2.03 | 2.5 | 0.47 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.549 | 0.556 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.615 | 0.624 | 0.009 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.502 | 0.507 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.502 | 0.507 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.634 | 0.648 | 0.014 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.707 | 0.724 | 0.016 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.581 | 0.593 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.581 | 0.593 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.751 | 0.77 | 0.019 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.83 | 0.853 | 0.022 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.705 | 0.713 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.705 | 0.713 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.587 | 0.595 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.662 | 0.673 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.534 | 0.54 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.534 | 0.54 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.679 | 0.693 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.762 | 0.78 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.619 | 0.631 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.619 | 0.631 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.803 | 0.824 | 0.02 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.893 | 0.917 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.738 | 0.753 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.738 | 0.753 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.514 | 0.52 | 0.006 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.572 | 0.58 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.473 | 0.477 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.473 | 0.477 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.593 | 0.606 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.657 | 0.672 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.545 | 0.557 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.545 | 0.557 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.714 | 0.721 | 0.0076 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.772 | 0.793 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.674 | 0.68 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.674 | 0.68 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.533 | 0.54 | 0.007 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.578 | 0.585 | 0.007 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.501 | 0.507 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.501 | 0.507 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.622 | 0.631 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.675 | 0.686 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.584 | 0.591 | 0.0069 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.584 | 0.591 | 0.007 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.783 | 0.793 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.85 | 0.863 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.733 | 0.741 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.733 | 0.741 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.581 | 0.591 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.659 | 0.672 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.527 | 0.534 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.527 | 0.534 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.669 | 0.686 | 0.017 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.754 | 0.775 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.608 | 0.622 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.608 | 0.622 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.788 | 0.81 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.879 | 0.905 | 0.026 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.721 | 0.739 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.721 | 0.739 | 0.019 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 2.08 | 3.15 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 5.55 | 7.85 | 2.3 | 5 % | 5.0 | FAIL |
| duty | tt_-40C_L1.1_H1.1 | 0.718 | 1.3 | 0.59 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.614 | 0.621 | 0.0065 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 1.16 | 2.02 | 0.86 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 3.07 | 4.62 | 1.5 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.25 | 0.775 | 0.53 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.826 | 0.738 | -0.088 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.0264 | 0.688 | 0.66 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.963 | 1.99 | 1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.494 | 0.0415 | -0.45 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.34 | 1.17 | -0.16 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 3.55 | 4.99 | 1.4 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 9.84 | 13.4 | 3.6 | 5 % | 5.0 | FAIL |
| duty | ss_-40C_L1.1_H1.1 | 1.38 | 2.09 | 0.72 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.321 | 0.493 | 0.17 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 2.15 | 3.25 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 5.26 | 7.42 | 2.2 | 5 % | 5.0 | FAIL |
| duty | ss_27C_L1.1_H1.1 | 0.775 | 1.4 | 0.62 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.551 | 0.565 | 0.014 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.658 | 1.47 | 0.81 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 2.09 | 3.41 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.106 | 0.419 | 0.31 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 1.11 | 0.998 | -0.12 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 1.12 | 1.94 | 0.82 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 3.12 | 4.7 | 1.6 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.241 | 0.731 | 0.49 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.822 | 0.723 | -0.099 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.472 | 1.17 | 0.69 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 1.66 | 2.82 | 1.2 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.138 | 0.315 | 0.18 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.02 | 0.861 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.43 | 0.126 | -0.3 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.183 | 1 | 0.82 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.783 | 0.384 | -0.4 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.49 | 1.29 | -0.2 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 1.08 | 1.75 | 0.67 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 2.89 | 4.15 | 1.3 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.245 | 0.638 | 0.39 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.06 | 1.24 | 0.17 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.476 | 1.06 | 0.58 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 1.61 | 2.57 | 0.96 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.128 | 0.245 | 0.12 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.24 | 1.31 | 0.066 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.444 | 0.0381 | -0.41 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.158 | 0.868 | 0.71 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.799 | 0.459 | -0.34 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.71 | 1.68 | -0.033 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 3.9 | 5.73 | 1.8 | 5 % | 5.0 | FAIL |
| duty | fs_-40C_L0.9_H0.9 | 12 | 16.9 | 4.9 | 5 % | 5.0 | FAIL |
| duty | fs_-40C_L1.1_H1.1 | 1.45 | 2.35 | 0.9 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.154 | 0.0119 | -0.14 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 2.22 | 3.54 | 1.3 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 5.76 | 8.43 | 2.7 | 5 % | 5.0 | FAIL |
| duty | fs_27C_L1.1_H1.1 | 0.771 | 1.52 | 0.75 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.412 | 0.158 | -0.25 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.626 | 1.55 | 0.92 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 2.11 | 3.62 | 1.5 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.133 | 0.471 | 0.34 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.975 | 0.677 | -0.3 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 1.12 sigma 0.146 | mean 2.04 sigma 0.234 worst 2.56 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.658 | 1.71 | 1 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.624 | 1.63 | 1 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.658 | 1.72 | 1.1 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.815 | 1.79 | 0.98 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.428 | 1.31 | 0.88 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.453 | 1.27 | 0.81 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.573 | 1.32 | 0.74 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.613 | 1.22 | 0.61 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 1.25 | 2.55 | 1.3 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 1.09 | 2.5 | 1.4 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 1.16 | 2.57 | 1.4 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 1.16 | 2.57 | 1.4 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.859 | 2.47 | 1.6 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.854 | 2.4 | 1.5 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.871 | 2.52 | 1.7 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.952 | 2.44 | 1.5 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 1.13 | 1.65 | 0.51 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 1.01 | 1.58 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 1.17 | 1.8 | 0.63 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 1.14 | 1.77 | 0.63 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 27.1 | 28.4 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 27.2 | 28.6 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 27.5 | 29 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.9 | 28.2 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 27.1 | 28.4 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 27.4 | 28.7 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 27.2 | 28.7 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 27.4 | 28.9 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27.7 | 29.3 | 1.6 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 27.2 | 28.6 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 27.3 | 28.8 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 27.6 | 29.1 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 27 | 28.3 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 27.2 | 28.5 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 27.5 | 28.9 | 1.4 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.8 | 22.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 33 | 34.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 33 | 34.8 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.9 | 22.9 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 33.2 | 35 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 33.2 | 35 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 22.1 | 23.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 33.5 | 35.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 33.6 | 35.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 32.8 | 34.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 32.8 | 34.5 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.8 | 22.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 33 | 34.7 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 33 | 34.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 22 | 23 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 33.3 | 35.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 33.4 | 35.1 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.9 | 23 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 33.2 | 35.1 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 33.2 | 35.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 22 | 23.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 33.4 | 35.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 33.4 | 35.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 22.3 | 23.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 33.8 | 35.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 33.8 | 35.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.9 | 22.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 33.1 | 35 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 33.1 | 35 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 22 | 23.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 33.3 | 35.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 33.3 | 35.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 22.2 | 23.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 33.6 | 35.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 33.7 | 35.6 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.7 | 22.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.9 | 34.6 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.9 | 34.6 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.8 | 22.8 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 33.1 | 34.8 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 33.1 | 34.9 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 22.1 | 23.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 33.5 | 35.3 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 33.5 | 35.3 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -4.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -4.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -7.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -1.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -1.2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -9.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -2.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -2.2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -4.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.58e-09 | mean 100 sigma 5.76e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00019 | 0.0002 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 97.6 | 101 | 3 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 88.8 | 91.8 | 3 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 106 | 109 | 2.9 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 88.8 | 91.8 | 3 | 100 % | (text) | PASS |
| vstress | tt_27C_L1_H1 | 97.4 | 100 | 3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 88.8 | 91.7 | 2.9 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 106 | 109 | 3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 88.8 | 91.7 | 2.9 | 100 % | (text) | PASS |
| vstress | tt_125C_L1_H1 | 97.1 | 99.8 | 2.7 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 88.2 | 90.9 | 2.7 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 106 | 109 | 2.7 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 88.2 | 90.9 | 2.7 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1_H1 | 98.2 | 101 | 3.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 89.3 | 92.5 | 3.2 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 107 | 110 | 3.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 89.3 | 92.5 | 3.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L1_H1 | 98.2 | 101 | 3.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 89.3 | 92.3 | 3 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 107 | 110 | 3.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 89.3 | 92.3 | 3 | 100 % | (text) | PASS |
| vstress | ss_125C_L1_H1 | 97.7 | 101 | 2.9 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 88.8 | 91.7 | 2.9 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 106 | 110 | 3.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 88.8 | 91.7 | 2.9 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1_H1 | 96.9 | 99.6 | 2.7 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 88.4 | 91.2 | 2.8 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 105 | 108 | 2.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 88.3 | 91.1 | 2.8 | 100 % | (text) | PASS |
| vstress | ff_27C_L1_H1 | 96.7 | 99.4 | 2.7 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 88.2 | 90.9 | 2.7 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 105 | 108 | 2.8 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 88.2 | 90.9 | 2.7 | 100 % | (text) | PASS |
| vstress | ff_125C_L1_H1 | 96.3 | 98.9 | 2.6 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 87.6 | 90.1 | 2.5 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 105 | 108 | 2.5 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 87.6 | 90.1 | 2.5 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1_H1 | 97.1 | 99.8 | 2.7 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 88.5 | 91.2 | 2.7 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 106 | 108 | 2.9 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 88.5 | 91.2 | 2.7 | 100 % | (text) | PASS |
| vstress | sf_27C_L1_H1 | 97 | 99.8 | 2.8 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 88.3 | 91 | 2.7 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 106 | 108 | 2.8 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 88.2 | 91 | 2.8 | 100 % | (text) | PASS |
| vstress | sf_125C_L1_H1 | 96.6 | 99.2 | 2.6 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 106 | 108 | 2.6 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 87.8 | 90.3 | 2.5 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1_H1 | 97.9 | 101 | 3.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 89.3 | 92.5 | 3.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 106 | 110 | 3.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 89.3 | 92.5 | 3.2 | 100 % | (text) | PASS |
| vstress | fs_27C_L1_H1 | 97.9 | 101 | 3.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 89.2 | 92.4 | 3.2 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 106 | 110 | 3.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 89.2 | 92.3 | 3.1 | 100 % | (text) | PASS |
| vstress | fs_125C_L1_H1 | 97.4 | 100 | 3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 88.7 | 91.6 | 2.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 106 | 109 | 3 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 88.7 | 91.6 | 2.9 | 100 % | (text) | PASS |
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
| IN | 3.17 | 5.052 | 1.59 |
| OUT | 30.86 | 54.38 | 1.76 |
| VDDH | 60.27 | 94.74 | 1.57 |
| VDDL | 0.92 | 1.265 | 1.38 |
| VSS | 47.78 | 108.4 | 2.27 |
| INB (a_181_185#) | 3.95 | 3.976 | 1.01 |
| X (a_895_1497#) | 2.85 | 2.855 | 1 |
| Y (a_219_1400#) | 6.72 | 6.72 | 1 |
| Z (a_1171_1497#) | 6.30 | 6.368 | 1.01 |
| ZB (a_1347_1400#) | 3.24 | 3.257 | 1.01 |
| d1 (a_2187_871#) | 4.22 | 4.233 | 1 |
| d2 (a_2463_551#) | 7.76 | 7.809 | 1.01 |
| d3 (a_2739_103#) | 25.68 | 25.86 | 1.01 |

RC netlist at typical (information, 270 resistors): tpd 2.66 ns (C only 2.6), energy 28.9 pJ (C only 28.6).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.96 um between its ends. Extracted by Magic: **46.4 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.37 sq): 46.4 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology wilson --corners full --mc 40`
