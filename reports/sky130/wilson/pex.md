<!-- zapshift stamp 8370a6b10ed36f69  2026-12-16T21:18:35+00:00  git n/a
     inputs (sha256): record b166c9c67502, kit 60802430a1c6, spec 67936866aa16, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 26a31b8d7ad4, extracted ef5c84333a0a, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 367.4 um^2 (shifter 121.2, driver 246.2), utilisation 38 %. Extraction: 47 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.46 | 1.8 | 0.34 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.46 sigma 0.008 | mean 1.8 sigma 0.0122 worst 1.83 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.35 | 1.68 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.63 | 2.28 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.2 | 1.47 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.47 | 1.86 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.46 | 1.8 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.69 | 2.23 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.31 | 1.6 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.53 | 1.92 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.64 | 1.99 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.84 | 2.31 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.49 | 1.8 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.67 | 2.05 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.5 | 2.02 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 2.09 | 2.98 | 0.9 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.31 | 1.64 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.66 | 2.15 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.61 | 2.08 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.96 | 2.7 | 0.74 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.43 | 1.77 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.71 | 2.17 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.79 | 2.25 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.04 | 2.7 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.62 | 1.98 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.83 | 2.28 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.23 | 1.5 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.42 | 1.76 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.1 | 1.33 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.32 | 1.64 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.33 | 1.62 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.52 | 1.86 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.21 | 1.46 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.39 | 1.71 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.5 | 1.8 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.67 | 2.02 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.37 | 1.65 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.53 | 1.85 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.34 | 1.66 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.58 | 2.09 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.19 | 1.46 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.48 | 1.87 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.46 | 1.8 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.69 | 2.17 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.31 | 1.6 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.56 | 1.95 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.66 | 2.01 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.87 | 2.34 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.5 | 1.82 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.72 | 2.11 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.39 | 1.85 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.98 | 2.95 | 0.97 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.22 | 1.5 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.54 | 1.96 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.48 | 1.87 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.77 | 2.48 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.32 | 1.62 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.56 | 1.96 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.63 | 1.99 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.84 | 2.38 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.48 | 1.8 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.65 | 2.04 | 0.38 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.542 | 0.552 | 0.0099 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.606 | 0.618 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.496 | 0.505 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.496 | 0.505 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.627 | 0.644 | 0.017 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.699 | 0.719 | 0.02 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.575 | 0.59 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.575 | 0.59 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.762 | 0.779 | 0.017 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.824 | 0.853 | 0.029 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.717 | 0.731 | 0.014 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.717 | 0.731 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.578 | 0.589 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.651 | 0.664 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.526 | 0.535 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.526 | 0.535 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.67 | 0.688 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.751 | 0.772 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.611 | 0.626 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.611 | 0.626 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.801 | 0.822 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.884 | 0.914 | 0.03 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.75 | 0.767 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.75 | 0.767 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.509 | 0.518 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.565 | 0.576 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.468 | 0.478 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.468 | 0.478 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.588 | 0.604 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.651 | 0.67 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.546 | 0.557 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.546 | 0.557 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.726 | 0.74 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.78 | 0.797 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.685 | 0.696 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.685 | 0.696 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.537 | 0.548 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.581 | 0.595 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.505 | 0.514 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.505 | 0.514 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.629 | 0.643 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.682 | 0.7 | 0.018 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.59 | 0.602 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.59 | 0.602 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.792 | 0.809 | 0.017 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.86 | 0.882 | 0.022 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.741 | 0.755 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.741 | 0.755 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.572 | 0.584 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.648 | 0.662 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.519 | 0.529 | 0.0096 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.519 | 0.529 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.661 | 0.68 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.744 | 0.766 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.601 | 0.617 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.601 | 0.617 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.781 | 0.808 | 0.027 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.87 | 0.901 | 0.031 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.714 | 0.737 | 0.023 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.714 | 0.737 | 0.023 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.511 | 0.0266 | -0.48 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.171 | 1.39 | 1.2 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.7 | 0.404 | -0.3 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 1.89 | 2.04 | 0.15 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.598 | 0.069 | -0.53 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.254 | 0.653 | 0.4 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.727 | 0.379 | -0.35 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 1.63 | 1.59 | -0.047 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.712 | 0.121 | -0.59 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.539 | 0.278 | -0.26 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.8 | 0.345 | -0.45 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.44 | 1.15 | -0.29 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.126 | 0.625 | 0.5 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 1.4 | 3.34 | 1.9 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.517 | 0.125 | -0.39 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2 | 2.24 | 0.24 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.308 | 0.37 | 0.061 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.358 | 1.6 | 1.2 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.549 | 0.109 | -0.44 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 1.63 | 1.6 | -0.028 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.465 | 0.247 | -0.22 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.169 | 0.836 | 0.67 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.61 | 0.0615 | -0.55 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 1.32 | 0.982 | -0.34 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.943 | 0.728 | -0.22 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.835 | 0.323 | -0.51 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.941 | 0.839 | -0.1 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.92 | 2.15 | 0.23 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.97 | 0.71 | -0.26 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.917 | 0.457 | -0.46 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.971 | 0.812 | -0.16 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.75 | 1.83 | 0.079 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.05 | 0.699 | -0.35 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.02 | 0.518 | -0.5 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.06 | 0.798 | -0.26 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.65 | 1.54 | -0.1 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.594 | 0.148 | -0.45 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.272 | 0.547 | 0.28 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.701 | 0.42 | -0.28 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.73 | 1.78 | 0.048 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.635 | 0.129 | -0.51 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.421 | 0.362 | -0.059 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.728 | 0.371 | -0.36 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.54 | 1.4 | -0.14 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.724 | 0.104 | -0.62 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.57 | 0.267 | -0.3 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.807 | 0.325 | -0.48 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.41 | 1.04 | -0.38 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.251 | 0.592 | 0.34 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.52 | 4.11 | 2.6 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.64 | 0.256 | -0.38 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 2.16 | 2.39 | 0.23 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.457 | 0.211 | -0.25 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.243 | 1.62 | 1.4 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.682 | 0.286 | -0.4 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 1.76 | 1.77 | 0.013 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.629 | 0.0018 | -0.63 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.355 | 0.582 | 0.23 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.753 | 0.287 | -0.47 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 1.47 | 1.23 | -0.24 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.61 sigma 0.0574 | mean 0.111 sigma 0.0812 worst 0.358 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.136 | 0.259 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.197 | 0.248 | 0.051 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.158 | 0.308 | 0.15 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.269 | 0.303 | 0.034 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.165 | 0.304 | 0.14 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.122 | 0.208 | 0.086 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.128 | 0.373 | 0.25 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.115 | 0.288 | 0.17 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.567 | 0.437 | -0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.42 | 0.331 | -0.089 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.747 | 0.566 | -0.18 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.747 | 0.565 | -0.18 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.143 | 0.212 | 0.069 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.0974 | 0.147 | 0.05 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.188 | 0.228 | 0.039 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.182 | 0.191 | 0.0086 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.99 | 0.974 | -0.017 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.772 | 0.729 | -0.042 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 1.25 | 1.25 | -0.0027 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 1.25 | 1.3 | 0.052 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.6 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.8 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 27.1 | 28.3 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.6 | 27.7 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.9 | 28 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 27.1 | 28.5 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 27.4 | 28.9 | 1.5 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27.9 | 29.6 | 1.7 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.6 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.8 | 28 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 27.2 | 28.4 | 1.2 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.6 | 27.6 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.8 | 27.9 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 27.1 | 28.3 | 1.2 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.5 | 22.4 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32.7 | 34.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.8 | 34.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 33.2 | 34.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.3 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 32.5 | 33.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.6 | 22.5 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.8 | 34.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.7 | 22.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 33.5 | 35.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 33.4 | 35.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.9 | 22.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 33.8 | 35.9 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 33.8 | 35.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 22.2 | 23.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 34.4 | 36.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 34.3 | 36.7 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 32.6 | 34 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.6 | 22.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.8 | 34.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.8 | 22.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 33.2 | 34.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.5 | 33.9 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.5 | 22.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.7 | 34.2 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.8 | 34.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.8 | 22.6 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 33.2 | 34.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 33.2 | 34.7 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -3.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -8.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -1.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -4.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -9.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -8.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -7.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.8e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -1.6e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -6.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -1.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.08e-09 | mean 100 sigma 2.77e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00019 | 0.0002 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 97.2 | 99.9 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H0.9 | 88.3 | 91.1 | 2.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 | 106 | 108 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H1.1 | 88.3 | 91.1 | 2.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1_H1 | 97.1 | 99.7 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H0.9 | 88.4 | 91 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 | 106 | 108 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H1.1 | 88.4 | 91 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1_H1 | 96.7 | 99.3 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H0.9 | 87.8 | 90.3 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 | 106 | 108 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H1.1 | 87.8 | 90.3 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1_H1 | 97.7 | 101 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H0.9 | 88.7 | 91.6 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 | 106 | 109 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H1.1 | 88.7 | 91.6 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1_H1 | 97.7 | 100 | 2.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H0.9 | 88.8 | 91.5 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 | 106 | 109 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H1.1 | 88.8 | 91.5 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1_H1 | 97.3 | 100 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H0.9 | 88.4 | 91 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 | 106 | 109 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H1.1 | 88.4 | 91 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1_H1 | 96.6 | 99 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H0.9 | 88 | 90.5 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 | 105 | 108 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H1.1 | 88 | 90.5 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1_H1 | 96.4 | 99 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H0.9 | 87.8 | 90.3 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 | 105 | 108 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H1.1 | 87.8 | 90.3 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1_H1 | 96.1 | 98.4 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H0.9 | 87.3 | 89.6 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 | 105 | 107 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H1.1 | 87.3 | 89.6 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1_H1 | 96.7 | 99.3 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H0.9 | 88 | 90.5 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 | 105 | 108 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H1.1 | 88 | 90.5 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1_H1 | 96.7 | 99.2 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H0.9 | 87.9 | 90.3 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 | 105 | 108 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H1.1 | 87.9 | 90.3 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1_H1 | 96.3 | 98.6 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H0.9 | 87.4 | 89.7 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 | 105 | 108 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H1.1 | 87.4 | 89.7 | 2.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1_H1 | 97.5 | 100 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H0.9 | 88.8 | 91.7 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H1.1 | 88.8 | 91.7 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1_H1 | 97.5 | 100 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H0.9 | 88.7 | 91.6 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 | 106 | 109 | 2.8 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H1.1 | 88.7 | 91.6 | 2.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1_H1 | 97.1 | 99.7 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H0.9 | 88.3 | 90.9 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 | 106 | 109 | 2.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H1.1 | 88.3 | 90.9 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.03 | 4.907 | 1.62 |
| OUT | 32.01 | 56.13 | 1.75 |
| VDDH | 56.83 | 88.48 | 1.56 |
| VDDL | 0.94 | 1.302 | 1.38 |
| VSS | 47.76 | 106.1 | 2.22 |
| INB (a_181_185#) | 4.02 | 4.048 | 1.01 |
| X (a_653_1206#) | 2.56 | 2.56 | 1 |
| Y (a_219_1206#) | 6.50 | 6.501 | 1 |
| Z (a_753_1303#) | 6.85 | 6.911 | 1.01 |
| ZB (a_1205_1206#) | 2.47 | 2.474 | 1 |
| d1 (a_1987_695#) | 3.15 | 3.164 | 1 |
| d2 (a_2263_251#) | 6.54 | 6.6 | 1.01 |
| d3 (a_2539_269#) | 24.11 | 24.3 | 1.01 |

RC netlist at typical (information, 268 resistors): tpd 1.87 ns (C only 1.8), energy 28.2 pJ (C only 27.9).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.96 um between its ends. Extracted by Magic: **46.4 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.37 sq): 46.4 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology wilson --corners full --mc 40`
