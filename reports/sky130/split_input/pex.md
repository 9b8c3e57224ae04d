<!-- zapshift stamp da79725f2cbfed27  2026-12-16T09:01:09+00:00  git 8fd3344a7758+dirty
     inputs (sha256): record ed6270e2a7fc, kit 403c744449fa, spec fdd540c8b3ca, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 07023babbb8e, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 8cac88c7a320, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6944005893f0, gds 2867f611bebf, extracted 6111456c132b, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 404.3 um^2 (shifter 125.6, driver 278.7), utilisation 35 %. Extraction: 42 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.26 | 1.55 | 0.28 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.26 sigma 0.00537 | mean 1.55 sigma 0.00865 worst 1.57 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.15 | 1.41 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.31 | 1.63 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.04 | 1.27 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.16 | 1.43 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.26 | 1.55 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.42 | 1.76 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.15 | 1.4 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.25 | 1.53 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.44 | 1.76 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.61 | 1.97 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.32 | 1.6 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.4 | 1.71 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.26 | 1.56 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.46 | 1.82 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.13 | 1.38 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.27 | 1.59 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.38 | 1.71 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.58 | 1.96 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.25 | 1.53 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.37 | 1.7 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.57 | 1.93 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.77 | 2.18 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.43 | 1.75 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.53 | 1.88 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.06 | 1.3 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.2 | 1.48 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.97 | 1.18 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.07 | 1.32 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.17 | 1.42 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.3 | 1.6 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.07 | 1.3 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.15 | 1.41 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.33 | 1.61 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.47 | 1.79 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.23 | 1.48 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.3 | 1.57 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.15 | 1.41 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.31 | 1.62 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.04 | 1.27 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.16 | 1.43 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.27 | 1.55 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.43 | 1.76 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.16 | 1.4 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.26 | 1.55 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.46 | 1.78 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.63 | 1.99 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.34 | 1.62 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.43 | 1.74 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.16 | 1.44 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.34 | 1.67 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.05 | 1.28 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.18 | 1.47 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.27 | 1.56 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.43 | 1.78 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.15 | 1.41 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.25 | 1.55 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.43 | 1.75 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.6 | 1.96 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.31 | 1.6 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.39 | 1.7 | 0.31 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.569 | 0.575 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.637 | 0.645 | 0.0077 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.52 | 0.525 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.52 | 0.525 | 0.0045 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.656 | 0.669 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.732 | 0.748 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.604 | 0.612 | 0.0084 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.604 | 0.612 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.803 | 0.812 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.866 | 0.881 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.756 | 0.763 | 0.007 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.756 | 0.763 | 0.007 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.607 | 0.614 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.685 | 0.694 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.552 | 0.557 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.552 | 0.557 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.702 | 0.715 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.788 | 0.804 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.64 | 0.651 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.64 | 0.651 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.843 | 0.854 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.922 | 0.946 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.79 | 0.799 | 0.0089 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.79 | 0.799 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.533 | 0.538 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.593 | 0.6 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.496 | 0.505 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.496 | 0.505 | 0.009 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.614 | 0.626 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.681 | 0.695 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.577 | 0.585 | 0.0084 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.577 | 0.585 | 0.0084 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.766 | 0.773 | 0.0076 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.822 | 0.832 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.723 | 0.729 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.723 | 0.729 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.572 | 0.578 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.618 | 0.626 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.538 | 0.543 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.538 | 0.543 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.668 | 0.675 | 0.008 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.724 | 0.734 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.627 | 0.633 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.627 | 0.633 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.839 | 0.848 | 0.0088 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.911 | 0.923 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.786 | 0.792 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.786 | 0.792 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.602 | 0.61 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.683 | 0.694 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.546 | 0.552 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.546 | 0.552 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.694 | 0.709 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.782 | 0.8 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.63 | 0.643 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.63 | 0.643 | 0.013 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.816 | 0.838 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.91 | 0.936 | 0.026 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.746 | 0.764 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.745 | 0.764 | 0.019 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.312 | 0.403 | 0.09 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.374 | 0.526 | 0.15 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.295 | 0.353 | 0.059 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.799 | 1.06 | 0.26 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.205 | 0.22 | 0.015 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.204 | 0.25 | 0.046 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.219 | 0.219 | -0.0005 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.623 | 0.787 | 0.16 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.187 | 0.103 | -0.083 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.15 | 0.0735 | -0.076 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.219 | 0.132 | -0.087 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.531 | 0.578 | 0.046 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.319 | 0.463 | 0.14 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.415 | 0.654 | 0.24 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.293 | 0.389 | 0.096 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.934 | 1.29 | 0.36 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.173 | 0.241 | 0.068 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.18 | 0.301 | 0.12 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.191 | 0.23 | 0.04 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.693 | 0.943 | 0.25 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.101 | 0.0705 | -0.031 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.052 | 0.04 | -0.012 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.148 | 0.107 | -0.041 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.526 | 0.65 | 0.12 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.354 | 0.423 | 0.069 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.395 | 0.503 | 0.11 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.341 | 0.39 | 0.048 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.753 | 0.962 | 0.21 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.267 | 0.256 | -0.011 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.262 | 0.269 | 0.0065 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.278 | 0.259 | -0.019 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.61 | 0.725 | 0.11 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.276 | 0.158 | -0.12 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.248 | 0.13 | -0.12 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.299 | 0.182 | -0.12 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.561 | 0.554 | -0.006 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.317 | 0.404 | 0.087 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.379 | 0.516 | 0.14 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.295 | 0.358 | 0.063 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.757 | 1 | 0.24 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.234 | 0.258 | 0.024 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.252 | 0.3 | 0.049 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.235 | 0.246 | 0.011 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.627 | 0.792 | 0.17 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.239 | 0.173 | -0.066 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.23 | 0.171 | -0.059 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.252 | 0.183 | -0.069 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.573 | 0.636 | 0.063 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.347 | 0.444 | 0.096 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.441 | 0.622 | 0.18 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.319 | 0.377 | 0.057 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.931 | 1.23 | 0.3 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.206 | 0.213 | 0.007 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.202 | 0.25 | 0.048 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.224 | 0.211 | -0.012 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.676 | 0.851 | 0.17 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.157 | 0.052 | -0.1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.0985 | 0.003 | -0.096 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.203 | 0.095 | -0.11 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.524 | 0.557 | 0.033 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.204 sigma 0.0482 | mean 0.219 sigma 0.0624 worst 0.355 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.73 | 0.933 | 0.2 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.714 | 0.805 | 0.091 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.913 | 1.12 | 0.21 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 1.07 | 0.849 | -0.23 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.444 | 1.02 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.577 | 0.596 | 0.018 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.564 | 0.923 | 0.36 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.852 | 0.969 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 3.78 | 3.77 | -0.0089 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 2.66 | 2.75 | 0.09 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 5.28 | 5.34 | 0.06 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 2.88 | 2.74 | -0.14 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 2.06 | 2.15 | 0.093 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.72 | 1.79 | 0.067 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.92 | 2.94 | 0.025 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.51 | 1.8 | 0.29 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.733 | 1.02 | 0.28 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.721 | 1.04 | 0.32 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 1.09 | 1.1 | 0.01 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.704 | 0.998 | 0.29 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.2 | 27.1 | 0.86 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.4 | 27.2 | 0.88 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.6 | 27.5 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.1 | 27 | 0.83 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.3 | 27.1 | 0.84 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.5 | 27.4 | 0.88 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.3 | 27.2 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.5 | 27.4 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.7 | 27.7 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.2 | 27.1 | 0.86 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.4 | 27.3 | 0.88 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.6 | 27.5 | 0.92 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.1 | 0.87 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.3 | 27.2 | 0.89 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.6 | 27.5 | 0.94 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.3 | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.1 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.4 | 22.1 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.1 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.8 | 32.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.8 | 32.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.2 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.2 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.2 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.2 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.2 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.5 | 33.7 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.5 | 33.7 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.2 | 21.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.1 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.1 | 33.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.5 | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.4 | 33.5 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.4 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.1 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 31.8 | 32.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 31.9 | 33 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.2 | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32 | 33.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.4 | 22.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -8.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -9.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -9.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -9.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -9.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -6.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -7.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -6.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -8.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -8.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.59e-09 | mean 100 sigma 5.91e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.0002 | 0.00021 | 1e-05 | 1 us | (text) | PASS |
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
| IN | 5.08 | 8.176 | 1.61 |
| OUT | 29.70 | 51.9 | 1.75 |
| VDDH | 51.95 | 80.88 | 1.56 |
| VDDL | 1.07 | 1.513 | 1.41 |
| VSS | 46.76 | 101.8 | 2.18 |
| A1 (a_161_1774#) | 2.70 | 2.699 | 1 |
| A2 (a_871_1774#) | 1.86 | 1.859 | 1 |
| INB (a_167_185#) | 5.37 | 5.397 | 1.01 |
| Q (a_495_1677#) | 6.36 | 6.438 | 1.01 |
| QB (a_319_1774#) | 6.68 | 6.756 | 1.01 |
| d1 (a_1795_1774#) | 3.96 | 3.981 | 1 |
| d2 (a_2071_1774#) | 7.22 | 7.266 | 1.01 |
| d3 (a_2347_1774#) | 22.72 | 22.89 | 1.01 |

RC netlist at typical (information, 248 resistors): tpd 1.62 ns (C only 1.55), energy 27.5 pJ (C only 27.2).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 2.85 um between its ends. Extracted by Magic: **67.6 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.54 sq): 67.6 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology split_input --corners full --mc 40`
