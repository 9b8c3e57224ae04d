<!-- zapshift stamp 984e4c4dc41915c6  2026-12-16T19:45:35+00:00  git e2f9fb4df309+dirty
     inputs (sha256): record e6b2cc9f2155, kit 9b7f6985b852, spec 67936866aa16, template:blocks/split_input_en.spice.j2 78b684f7f9b2, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 3635cff4ec71, extracted b5cbeff29f27, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input_en on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 325.9 um^2 (shifter 108.8, driver 217.1), utilisation 32 %. Extraction: 36 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.5 | 2.08 | 0.58 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.5 sigma 0.0128 | mean 2.07 sigma 0.0223 worst 2.12 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.35 | 1.88 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.58 | 2.28 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.2 | 1.64 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.54 | 2.29 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.5 | 2.08 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.74 | 2.49 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.34 | 1.82 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.68 | 2.49 | 0.81 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.75 | 2.41 | 0.66 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 2.01 | 2.83 | 0.82 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.57 | 2.13 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.92 | 2.8 | 0.88 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.61 | 2.29 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.92 | 2.87 | 0.94 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.43 | 1.98 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.93 | 2.95 | 1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.78 | 2.52 | 0.74 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 2.11 | 3.1 | 0.99 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.59 | 2.19 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 2.1 | 3.17 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 2.07 | 2.89 | 0.82 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.4 | 3.46 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.85 | 2.54 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 2.35 | 3.5 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.15 | 1.58 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.32 | 1.86 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.04 | 1.4 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.27 | 1.84 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.29 | 1.75 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.47 | 2.05 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.16 | 1.56 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.39 | 2.01 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.52 | 2.06 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.73 | 2.37 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.38 | 1.84 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.62 | 2.31 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.33 | 1.89 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.59 | 2.34 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.18 | 1.63 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.6 | 2.43 | 0.83 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.48 | 2.08 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.74 | 2.54 | 0.8 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.31 | 1.8 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.74 | 2.62 | 0.88 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.73 | 2.41 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 2.01 | 2.87 | 0.86 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.54 | 2.11 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.97 | 2.93 | 0.96 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.38 | 1.9 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.59 | 2.26 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.24 | 1.68 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.52 | 2.23 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.53 | 2.1 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.76 | 2.48 | 0.72 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.38 | 1.86 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.67 | 2.43 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.8 | 2.44 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 2.04 | 2.83 | 0.79 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.62 | 2.18 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.92 | 2.75 | 0.83 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.498 | 0.504 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.524 | 0.531 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.48 | 0.486 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.48 | 0.486 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.563 | 0.571 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.598 | 0.606 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.538 | 0.545 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.538 | 0.545 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.69 | 0.7 | 0.01 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.742 | 0.753 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.651 | 0.661 | 0.0093 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.651 | 0.661 | 0.0094 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.589 | 0.599 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.628 | 0.639 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.562 | 0.571 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.562 | 0.571 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.661 | 0.674 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.707 | 0.72 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.629 | 0.641 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.628 | 0.641 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.777 | 0.795 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.832 | 0.851 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.737 | 0.754 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.737 | 0.754 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.445 | 0.45 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.467 | 0.473 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.429 | 0.434 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.429 | 0.434 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.505 | 0.512 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.536 | 0.544 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.483 | 0.489 | 0.006 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.483 | 0.489 | 0.006 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.623 | 0.632 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.67 | 0.68 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.589 | 0.597 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.589 | 0.597 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.525 | 0.53 | 0.0055 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.552 | 0.558 | 0.006 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.506 | 0.511 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.506 | 0.511 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.59 | 0.597 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.628 | 0.635 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.564 | 0.57 | 0.0064 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.564 | 0.57 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.72 | 0.729 | 0.009 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.776 | 0.785 | 0.0097 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.679 | 0.688 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.679 | 0.688 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.518 | 0.526 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.56 | 0.569 | 0.0087 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.487 | 0.495 | 0.008 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.487 | 0.495 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.585 | 0.595 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.633 | 0.645 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.548 | 0.559 | 0.01 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.548 | 0.558 | 0.01 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.692 | 0.708 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.75 | 0.767 | 0.017 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.648 | 0.663 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.648 | 0.663 | 0.015 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 1.35 | 1.26 | -0.094 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 1.67 | 1.62 | -0.054 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 1.16 | 1.07 | -0.089 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 1.97 | 2.26 | 0.28 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 1.54 | 1.35 | -0.19 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 1.87 | 1.7 | -0.17 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 1.34 | 1.17 | -0.17 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.18 | 2.44 | 0.26 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.9 | 1.7 | -0.21 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 2.25 | 2.08 | -0.17 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.67 | 1.48 | -0.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 2.6 | 2.96 | 0.36 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 1.62 | 1.41 | -0.21 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 2.05 | 1.91 | -0.14 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 1.42 | 1.2 | -0.21 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.59 | 2.93 | 0.34 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 1.83 | 1.52 | -0.31 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 2.26 | 2.01 | -0.25 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 1.62 | 1.32 | -0.3 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 2.83 | 3.17 | 0.33 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 2.25 | 1.93 | -0.32 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 2.69 | 2.46 | -0.23 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 2 | 1.68 | -0.32 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 3.29 | 3.76 | 0.47 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 1.19 | 1.2 | 0.0048 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.44 | 1.46 | 0.023 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 1.03 | 1.04 | 0.011 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.62 | 1.89 | 0.28 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.37 | 1.29 | -0.074 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 1.62 | 1.55 | -0.069 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.2 | 1.14 | -0.055 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.81 | 2.06 | 0.25 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.69 | 1.6 | -0.089 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.98 | 1.9 | -0.079 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.49 | 1.42 | -0.074 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 2.19 | 2.52 | 0.33 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 1.36 | 1.48 | 0.12 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 1.8 | 2.1 | 0.3 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 1.11 | 1.17 | 0.059 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.31 | 3.04 | 0.73 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 1.54 | 1.58 | 0.047 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 1.99 | 2.19 | 0.21 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.28 | 1.28 | -0.003 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.53 | 3.28 | 0.75 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.88 | 1.92 | 0.045 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 2.34 | 2.54 | 0.2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.6 | 1.59 | -0.0099 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 2.92 | 3.78 | 0.86 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 1.39 | 1.11 | -0.28 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.61 | 1.25 | -0.36 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 1.25 | 1.04 | -0.21 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 1.79 | 1.72 | -0.068 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 1.6 | 1.21 | -0.39 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 1.82 | 1.34 | -0.48 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.44 | 1.13 | -0.31 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.01 | 1.89 | -0.12 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.98 | 1.57 | -0.41 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 2.24 | 1.76 | -0.48 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.79 | 1.45 | -0.34 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 2.46 | 2.43 | -0.025 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 1.54 sigma 0.0661 | mean 1.31 sigma 0.146 worst 1.6 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0639 | 0.0667 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.0488 | 0.0516 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.0898 | 0.0925 | 0.0027 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.0714 | 0.0741 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.00722 | 0.0101 | 0.0029 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0057 | 0.00849 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.0101 | 0.0129 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.00628 | 0.00912 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.608 | 0.611 | 0.0029 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.472 | 0.475 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.809 | 0.812 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.702 | 0.705 | 0.0029 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.171 | 0.174 | 0.0027 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.131 | 0.134 | 0.0027 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.235 | 0.238 | 0.0027 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.205 | 0.208 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.0437 | 0.0465 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0342 | 0.037 | 0.0028 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.0594 | 0.0623 | 0.003 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.0387 | 0.0413 | 0.0026 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.1 | 27.1 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.3 | 27.4 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 25.9 | 26.9 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26 | 26.9 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.1 | 27.1 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.4 | 27.4 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.4 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.6 | 27.7 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.1 | 27.1 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.2 | 27.1 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.3 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.1 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.3 | 27.4 | 1.1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.1 | 22 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.7 | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.7 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 20.8 | 21.6 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.7 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 31.9 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.4 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.4 | 33.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.1 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.2 | 33.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | 3.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | 2.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | 2.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | 9.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | 9.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | 8.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | 1.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | 2.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | 1.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | 3.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | 2.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | 4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 8.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -4.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | 6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | 2.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | 3.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 3.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | 7.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | 7.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | 6.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 4.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 2.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | 3.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | 6.8e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | 1.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | 4.5e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | 5.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | 4.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | 5.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | 5.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | 6e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | 2.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | 2.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | 2.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 7.92e-09 | mean 100 sigma 6.44e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00016 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 101 | 96.7 | -4.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 91.7 | 87.5 | -4.2 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 111 | 106 | -5.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 110 | 106 | -4.4 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 101 | 96.2 | -4.6 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 91.2 | 87.1 | -4.1 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 110 | 105 | -5 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 110 | 105 | -4.5 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 99.5 | 95.5 | -4 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 90 | 86.2 | -3.8 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 109 | 105 | -4 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 108 | 104 | -4 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 102 | 97.3 | -4.8 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 92.3 | 88.2 | -4.1 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 112 | 106 | -5.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 110 | 106 | -4 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 102 | 96.9 | -4.6 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 91.8 | 87.8 | -4 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 111 | 106 | -5.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 110 | 106 | -4 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 100 | 95.9 | -4.4 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 90.6 | 86.7 | -3.9 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 110 | 105 | -4.6 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 109 | 105 | -3.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 101 | 96 | -4.8 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 91.2 | 86.8 | -4.4 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 110 | 105 | -5.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 110 | 105 | -4.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 100 | 95.8 | -4.5 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 90.7 | 86.5 | -4.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 110 | 105 | -4.6 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 109 | 105 | -4.5 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 98.8 | 95.4 | -3.4 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 89.3 | 86 | -3.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 108 | 105 | -3.5 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 108 | 104 | -3.6 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 101 | 96.4 | -4.9 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 91.6 | 87.2 | -4.4 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 111 | 106 | -5.3 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 110 | 105 | -4.7 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 101 | 96 | -4.8 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 91.1 | 86.8 | -4.3 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 110 | 105 | -5.2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 110 | 105 | -4.7 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 99.7 | 95.8 | -3.9 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 90 | 86.4 | -3.6 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 109 | 105 | -4 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 108 | 104 | -4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 101 | 96.8 | -4.6 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 91.8 | 87.6 | -4.2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 111 | 106 | -4.8 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 110 | 106 | -4.3 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 101 | 96.3 | -4.5 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 91.3 | 87.2 | -4.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 110 | 106 | -4.8 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 110 | 105 | -4.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 99.4 | 95.4 | -4 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 90 | 86.2 | -3.8 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 109 | 105 | -4 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 108 | 104 | -3.7 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.5 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.6 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.4 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 102 | 1.6 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.7 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 163 | 100 | -63 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 101 | -0.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| ten_typ | tt_27C_L1_H1 | 1.5 | 2.1 | 0.6 | 3 ns | (text) | PASS |
| ten_worst | tt_-40C_L1_H1 | 1.35 | 1.91 | 0.56 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H0.9 | 1.58 | 2.31 | 0.73 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L1.1_H1.1 | 1.21 | 1.66 | 0.46 | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H1.1 | 1.54 | 2.32 | 0.78 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1_H1 | 1.5 | 2.1 | 0.6 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H0.9 | 1.74 | 2.52 | 0.77 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1.1_H1.1 | 1.34 | 1.84 | 0.5 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H1.1 | 1.69 | 2.51 | 0.83 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1_H1 | 1.76 | 2.44 | 0.68 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H0.9 | 2.02 | 2.86 | 0.84 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1.1_H1.1 | 1.58 | 2.15 | 0.57 | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H1.1 | 1.93 | 2.83 | 0.9 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1_H1 | 1.62 | 2.32 | 0.7 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H0.9 | 1.93 | 2.9 | 0.97 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1.1_H1.1 | 1.44 | 2 | 0.56 | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H1.1 | 1.94 | 2.98 | 1 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1_H1 | 1.79 | 2.55 | 0.76 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H0.9 | 2.11 | 3.13 | 1 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1.1_H1.1 | 1.59 | 2.21 | 0.62 | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H1.1 | 2.1 | 3.2 | 1.1 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1_H1 | 2.08 | 2.92 | 0.84 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H0.9 | 2.41 | 3.49 | 1.1 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1.1_H1.1 | 1.86 | 2.56 | 0.7 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H1.1 | 2.36 | 3.53 | 1.2 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1_H1 | 1.16 | 1.6 | 0.44 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H0.9 | 1.33 | 1.88 | 0.56 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1.1_H1.1 | 1.04 | 1.42 | 0.37 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H1.1 | 1.27 | 1.86 | 0.59 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1_H1 | 1.29 | 1.77 | 0.48 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H0.9 | 1.48 | 2.07 | 0.6 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1.1_H1.1 | 1.16 | 1.57 | 0.41 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H1.1 | 1.4 | 2.03 | 0.63 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1_H1 | 1.53 | 2.08 | 0.55 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H0.9 | 1.73 | 2.4 | 0.66 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1.1_H1.1 | 1.38 | 1.86 | 0.48 | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H1.1 | 1.63 | 2.33 | 0.71 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1_H1 | 1.34 | 1.92 | 0.58 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H0.9 | 1.59 | 2.37 | 0.77 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1.1_H1.1 | 1.18 | 1.65 | 0.47 | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H1.1 | 1.6 | 2.46 | 0.85 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1_H1 | 1.48 | 2.11 | 0.62 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H0.9 | 1.75 | 2.57 | 0.82 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1.1_H1.1 | 1.31 | 1.83 | 0.51 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H1.1 | 1.75 | 2.65 | 0.91 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1_H1 | 1.74 | 2.44 | 0.7 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H0.9 | 2.02 | 2.91 | 0.89 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1.1_H1.1 | 1.55 | 2.13 | 0.59 | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H1.1 | 1.98 | 2.96 | 0.98 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1_H1 | 1.38 | 1.92 | 0.54 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H0.9 | 1.59 | 2.29 | 0.69 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1.1_H1.1 | 1.24 | 1.69 | 0.45 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H1.1 | 1.53 | 2.25 | 0.73 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1_H1 | 1.53 | 2.12 | 0.59 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H0.9 | 1.76 | 2.5 | 0.74 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1.1_H1.1 | 1.38 | 1.88 | 0.49 | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H1.1 | 1.67 | 2.45 | 0.78 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1_H1 | 1.8 | 2.47 | 0.66 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H0.9 | 2.05 | 2.86 | 0.81 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1.1_H1.1 | 1.63 | 2.2 | 0.57 | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H1.1 | 1.92 | 2.78 | 0.85 | 6 ns | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.305 | 0.413 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.305 | 0.413 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.313 | 0.436 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.792 | 0.45 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.792 | 0.45 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.367 | 0.824 | 0.46 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.229 | 0.272 | 0.043 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.229 | 0.272 | 0.043 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.26 | 0.348 | 0.087 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.249 | 0.348 | 0.098 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.249 | 0.348 | 0.098 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.28 | 0.392 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.349 | 0.455 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.349 | 0.455 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.341 | 0.483 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.364 | 0.797 | 0.43 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.364 | 0.797 | 0.43 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.381 | 0.853 | 0.47 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.248 | 0.3 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.248 | 0.3 | 0.052 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.286 | 0.384 | 0.099 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.278 | 0.387 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.278 | 0.387 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.31 | 0.435 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.292 | 0.399 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.292 | 0.399 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.293 | 0.381 | 0.088 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.307 | 0.715 | 0.41 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.307 | 0.715 | 0.41 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.307 | 0.824 | 0.52 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.189 | 0.261 | 0.072 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.189 | 0.259 | 0.07 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.238 | 0.318 | 0.08 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.228 | 0.32 | 0.092 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.228 | 0.32 | 0.092 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.357 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.292 | 0.398 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.292 | 0.398 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.293 | 0.381 | 0.088 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.307 | 0.715 | 0.41 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.307 | 0.715 | 0.41 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.307 | 0.824 | 0.52 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.189 | 0.287 | 0.099 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.189 | 0.287 | 0.098 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.238 | 0.319 | 0.081 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.228 | 0.32 | 0.092 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.228 | 0.32 | 0.092 | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.357 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.308 | 0.413 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.308 | 0.413 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.304 | 0.424 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.363 | 0.992 | 0.63 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.363 | 0.992 | 0.63 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.363 | 1.05 | 0.69 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.185 | 0.253 | 0.069 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.185 | 0.253 | 0.069 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.235 | 0.32 | 0.084 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.238 | 0.369 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.238 | 0.369 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.269 | 0.426 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.343 | 0.463 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.343 | 0.463 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.339 | 0.46 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.405 | 1.05 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.405 | 1.05 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.42 | 1.04 | 0.62 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.207 | 0.285 | 0.078 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.207 | 0.285 | 0.078 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.26 | 0.354 | 0.094 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.259 | 0.411 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.259 | 0.411 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.302 | 0.473 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.284 | 0.39 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.284 | 0.39 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.303 | 0.376 | 0.073 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.18 | 0.224 | 0.045 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.18 | 0.224 | 0.045 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.215 | 0.29 | 0.075 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.212 | 0.338 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.212 | 0.338 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.246 | 0.389 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.284 | 0.389 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.284 | 0.389 | 0.11 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.303 | 0.376 | 0.073 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.354 | 0.954 | 0.6 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.18 | 0.224 | 0.045 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.18 | 0.224 | 0.045 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.215 | 0.291 | 0.076 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.212 | 0.338 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.212 | 0.338 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.246 | 0.389 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.333 | 0.52 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.333 | 0.52 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.346 | 0.52 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.652 | 1.29 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.652 | 1.29 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.656 | 1.29 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.313 | 0.407 | 0.094 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.313 | 0.407 | 0.094 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.348 | 0.492 | 0.14 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.444 | 0.626 | 0.18 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.444 | 0.626 | 0.18 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.535 | 0.709 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.37 | 0.563 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.37 | 0.563 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.365 | 0.567 | 0.2 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.695 | 1.39 | 0.7 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.695 | 1.39 | 0.7 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.695 | 1.43 | 0.74 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.359 | 0.504 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.359 | 0.504 | 0.15 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.392 | 0.554 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.541 | 0.707 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.541 | 0.707 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.599 | 0.789 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.307 | 0.477 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.307 | 0.477 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.306 | 0.491 | 0.18 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.608 | 1.25 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.608 | 1.25 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.622 | 1.26 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.277 | 0.363 | 0.086 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.277 | 0.363 | 0.086 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.312 | 0.443 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.403 | 0.572 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.403 | 0.572 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.482 | 0.643 | 0.16 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.307 | 0.479 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.307 | 0.479 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.306 | 0.493 | 0.19 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.608 | 1.25 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.608 | 1.25 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.622 | 1.26 | 0.64 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.277 | 0.363 | 0.086 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.277 | 0.363 | 0.086 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.312 | 0.444 | 0.13 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.403 | 0.572 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.403 | 0.572 | 0.17 | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.482 | 0.643 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.356 | 0.463 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.356 | 0.463 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.334 | 0.48 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.368 | 0.799 | 0.43 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.368 | 0.799 | 0.43 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.385 | 0.848 | 0.46 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.238 | 0.317 | 0.079 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.238 | 0.317 | 0.079 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.296 | 0.396 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.288 | 0.404 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.288 | 0.404 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.321 | 0.441 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.385 | 0.523 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.385 | 0.523 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.402 | 0.53 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.412 | 0.851 | 0.44 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.412 | 0.851 | 0.44 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.407 | 0.931 | 0.52 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.26 | 0.348 | 0.087 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.26 | 0.348 | 0.087 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.326 | 0.437 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.319 | 0.446 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.319 | 0.446 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.352 | 0.491 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.305 | 0.419 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.305 | 0.419 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.323 | 0.441 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.81 | 0.47 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.81 | 0.47 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.38 | 0.786 | 0.41 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.216 | 0.289 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.216 | 0.289 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.27 | 0.353 | 0.083 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.264 | 0.366 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.264 | 0.366 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.294 | 0.405 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.305 | 0.421 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.305 | 0.421 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.323 | 0.442 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.81 | 0.47 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.81 | 0.47 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.38 | 0.786 | 0.41 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.216 | 0.289 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.216 | 0.289 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.27 | 0.349 | 0.079 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.264 | 0.366 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.264 | 0.366 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.294 | 0.405 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.347 | 0.462 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.347 | 0.462 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.34 | 0.464 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.398 | 0.991 | 0.59 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.398 | 0.991 | 0.59 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.406 | 1.05 | 0.64 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.242 | 0.284 | 0.042 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.242 | 0.284 | 0.042 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.27 | 0.362 | 0.092 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.263 | 0.394 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.263 | 0.394 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.301 | 0.457 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.383 | 0.502 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.383 | 0.502 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.378 | 0.536 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.423 | 1.06 | 0.64 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.423 | 1.06 | 0.64 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.432 | 1.09 | 0.66 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.262 | 0.361 | 0.099 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.262 | 0.361 | 0.099 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.298 | 0.401 | 0.1 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.287 | 0.448 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.287 | 0.448 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.333 | 0.508 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.304 | 0.422 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.304 | 0.422 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.316 | 0.43 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.37 | 0.976 | 0.61 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.37 | 0.976 | 0.61 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.37 | 1 | 0.63 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.197 | 0.271 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.197 | 0.271 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.246 | 0.332 | 0.085 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.241 | 0.366 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.241 | 0.366 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.275 | 0.414 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.304 | 0.425 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.304 | 0.425 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.316 | 0.431 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.37 | 0.976 | 0.61 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.37 | 0.976 | 0.61 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.37 | 1 | 0.63 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.197 | 0.27 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.197 | 0.27 | 0.073 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.246 | 0.333 | 0.086 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.241 | 0.366 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.241 | 0.366 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.275 | 0.414 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.345 | 0.525 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.345 | 0.525 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.355 | 0.521 | 0.17 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.63 | 1.38 | 0.75 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.63 | 1.38 | 0.75 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.63 | 1.45 | 0.82 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.273 | 0.393 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.273 | 0.393 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.321 | 0.457 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.478 | 0.683 | 0.21 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.478 | 0.683 | 0.21 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.597 | 0.784 | 0.19 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.39 | 0.571 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.39 | 0.571 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.38 | 0.577 | 0.2 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.684 | 1.49 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.684 | 1.49 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.712 | 1.51 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.327 | 0.461 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.328 | 0.461 | 0.13 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.36 | 0.514 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.565 | 0.784 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.565 | 0.784 | 0.22 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.673 | 0.874 | 0.2 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.319 | 0.47 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.319 | 0.47 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.341 | 0.485 | 0.14 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.605 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.605 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.606 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.251 | 0.363 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.251 | 0.363 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.289 | 0.413 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.459 | 0.618 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.459 | 0.618 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.536 | 0.711 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.319 | 0.473 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.319 | 0.473 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.341 | 0.486 | 0.15 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.605 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.605 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.606 | 1.29 | 0.68 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.251 | 0.363 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.251 | 0.363 | 0.11 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.289 | 0.413 | 0.12 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.459 | 0.618 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.459 | 0.618 | 0.16 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.536 | 0.711 | 0.18 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.275 | 0.366 | 0.091 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.275 | 0.366 | 0.091 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.287 | 0.388 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.314 | 0.758 | 0.44 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.314 | 0.758 | 0.44 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.314 | 0.758 | 0.44 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.175 | 0.238 | 0.063 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.175 | 0.238 | 0.063 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.225 | 0.304 | 0.079 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.212 | 0.305 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.212 | 0.305 | 0.093 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.241 | 0.345 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.312 | 0.415 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.312 | 0.415 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.301 | 0.416 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.345 | 0.771 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.345 | 0.771 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.345 | 0.806 | 0.46 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.194 | 0.274 | 0.079 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.194 | 0.274 | 0.079 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.249 | 0.335 | 0.086 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.233 | 0.332 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.233 | 0.332 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.269 | 0.381 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.245 | 0.342 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.245 | 0.342 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.257 | 0.369 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.28 | 0.71 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.179 | 0.213 | 0.034 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.179 | 0.213 | 0.034 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.205 | 0.277 | 0.073 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.193 | 0.278 | 0.085 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.193 | 0.278 | 0.085 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.224 | 0.313 | 0.089 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.245 | 0.341 | 0.096 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.245 | 0.341 | 0.096 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.257 | 0.368 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.28 | 0.71 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.179 | 0.213 | 0.034 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.179 | 0.213 | 0.034 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.205 | 0.278 | 0.073 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.193 | 0.278 | 0.085 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.193 | 0.278 | 0.085 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.224 | 0.313 | 0.089 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.266 | 0.37 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.266 | 0.37 | 0.1 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.288 | 0.385 | 0.096 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.366 | 0.946 | 0.58 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.366 | 0.946 | 0.58 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.367 | 0.945 | 0.58 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.174 | 0.214 | 0.04 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.174 | 0.214 | 0.04 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.205 | 0.281 | 0.077 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.199 | 0.295 | 0.095 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.199 | 0.295 | 0.095 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.244 | 0.375 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.305 | 0.423 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.305 | 0.423 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.303 | 0.411 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.397 | 1 | 0.61 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.397 | 1 | 0.61 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.397 | 1.05 | 0.65 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.175 | 0.246 | 0.071 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.175 | 0.246 | 0.071 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.226 | 0.312 | 0.086 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.228 | 0.334 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.228 | 0.334 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.271 | 0.414 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.244 | 0.343 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.244 | 0.343 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.253 | 0.361 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.346 | 0.88 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.144 | 0.199 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.144 | 0.199 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.187 | 0.256 | 0.069 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.172 | 0.287 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.172 | 0.287 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.221 | 0.342 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.244 | 0.342 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.244 | 0.342 | 0.098 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.253 | 0.362 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.346 | 0.88 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.144 | 0.199 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.144 | 0.199 | 0.055 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.187 | 0.257 | 0.071 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.172 | 0.287 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.172 | 0.287 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.221 | 0.342 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.33 | 0.534 | 0.2 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.33 | 0.534 | 0.2 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.329 | 0.534 | 0.21 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.622 | 1.17 | 0.55 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.622 | 1.17 | 0.55 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.644 | 1.18 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.357 | 0.494 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.357 | 0.494 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.394 | 0.543 | 0.15 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.448 | 0.577 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.448 | 0.577 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.505 | 0.677 | 0.17 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.363 | 0.587 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.363 | 0.587 | 0.22 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.362 | 0.589 | 0.23 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.653 | 1.27 | 0.62 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.653 | 1.27 | 0.62 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.659 | 1.28 | 0.62 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.412 | 0.563 | 0.15 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.412 | 0.563 | 0.15 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.445 | 0.611 | 0.17 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.509 | 0.675 | 0.17 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.509 | 0.675 | 0.17 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.565 | 0.755 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.302 | 0.494 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.302 | 0.494 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.296 | 0.487 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.579 | 1.11 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.579 | 1.11 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.579 | 1.14 | 0.56 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.305 | 0.435 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.305 | 0.435 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.353 | 0.488 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.405 | 0.529 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.405 | 0.529 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.456 | 0.613 | 0.16 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.302 | 0.496 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.302 | 0.496 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.296 | 0.488 | 0.19 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.579 | 1.11 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.579 | 1.11 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.579 | 1.14 | 0.56 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.305 | 0.435 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.305 | 0.435 | 0.13 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.353 | 0.489 | 0.14 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.405 | 0.529 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.405 | 0.529 | 0.12 | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.456 | 0.613 | 0.16 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.313 | 0.431 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.313 | 0.431 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.322 | 0.43 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.34 | 0.551 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.34 | 0.551 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.34 | 0.567 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.196 | 0.272 | 0.075 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.196 | 0.272 | 0.075 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.264 | 0.353 | 0.089 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.242 | 0.344 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.242 | 0.344 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.29 | 0.402 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.336 | 0.472 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.336 | 0.472 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.353 | 0.482 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.366 | 0.596 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.366 | 0.596 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.377 | 0.603 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.217 | 0.296 | 0.078 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.217 | 0.296 | 0.078 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.292 | 0.39 | 0.098 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.264 | 0.385 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.264 | 0.385 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.309 | 0.444 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.276 | 0.379 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.276 | 0.379 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.308 | 0.389 | 0.08 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.304 | 0.509 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.199 | 0.24 | 0.041 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.199 | 0.24 | 0.041 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.241 | 0.321 | 0.08 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.221 | 0.316 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.221 | 0.316 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.366 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.276 | 0.378 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.276 | 0.378 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.308 | 0.391 | 0.083 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.304 | 0.509 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.2 | 0.24 | 0.04 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.2 | 0.24 | 0.04 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.241 | 0.322 | 0.081 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.221 | 0.316 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.221 | 0.316 | 0.095 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.366 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.31 | 0.432 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.31 | 0.432 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.317 | 0.434 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.341 | 0.728 | 0.39 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.341 | 0.728 | 0.39 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.341 | 0.765 | 0.42 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.188 | 0.292 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.188 | 0.292 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.245 | 0.332 | 0.087 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.223 | 0.354 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.223 | 0.354 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.276 | 0.432 | 0.16 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.346 | 0.464 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.346 | 0.464 | 0.12 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.342 | 0.482 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.373 | 0.779 | 0.41 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.373 | 0.779 | 0.41 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.412 | 0.762 | 0.35 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.22 | 0.296 | 0.076 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.22 | 0.296 | 0.075 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.271 | 0.368 | 0.097 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.248 | 0.388 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.248 | 0.388 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.311 | 0.478 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.278 | 0.382 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.278 | 0.382 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.302 | 0.401 | 0.099 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.324 | 0.694 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.324 | 0.694 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.324 | 0.693 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.199 | 0.229 | 0.03 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.199 | 0.229 | 0.03 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.223 | 0.303 | 0.08 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.222 | 0.314 | 0.092 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.222 | 0.314 | 0.092 | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.394 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.278 | 0.38 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.278 | 0.381 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.302 | 0.401 | 0.099 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.324 | 0.694 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.324 | 0.694 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.324 | 0.693 | 0.37 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.199 | 0.229 | 0.03 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.199 | 0.229 | 0.03 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.223 | 0.303 | 0.08 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.222 | 0.314 | 0.092 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.222 | 0.314 | 0.092 | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.257 | 0.394 | 0.14 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.36 | 0.569 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.36 | 0.569 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.362 | 0.581 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.559 | 1.13 | 0.57 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.559 | 1.13 | 0.57 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.563 | 1.13 | 0.57 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.421 | 0.549 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.421 | 0.549 | 0.13 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.449 | 0.618 | 0.17 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.531 | 0.695 | 0.16 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.531 | 0.695 | 0.16 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.59 | 0.793 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.39 | 0.627 | 0.24 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.39 | 0.627 | 0.24 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.405 | 0.631 | 0.23 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.595 | 1.22 | 0.63 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.595 | 1.22 | 0.63 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.595 | 1.22 | 0.63 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.477 | 0.656 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.477 | 0.656 | 0.18 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.508 | 0.698 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.611 | 0.822 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.611 | 0.822 | 0.21 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.666 | 0.888 | 0.22 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.326 | 0.524 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.326 | 0.524 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.33 | 0.53 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.519 | 1.08 | 0.56 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.519 | 1.08 | 0.56 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.538 | 1.09 | 0.55 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.373 | 0.479 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.373 | 0.479 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.402 | 0.554 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.443 | 0.63 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.443 | 0.63 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.53 | 0.716 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.326 | 0.524 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.326 | 0.524 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.33 | 0.532 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.519 | 1.08 | 0.56 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.519 | 1.08 | 0.56 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.538 | 1.09 | 0.55 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.373 | 0.479 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.373 | 0.479 | 0.11 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.402 | 0.555 | 0.15 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.443 | 0.63 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.443 | 0.63 | 0.19 | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.53 | 0.716 | 0.19 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.312 | 0.421 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.312 | 0.421 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.302 | 0.414 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.469 | 1.96 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.469 | 1.96 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.568 | 1.98 | 1.4 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.214 | 0.288 | 0.074 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.214 | 0.288 | 0.074 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.258 | 0.346 | 0.088 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.241 | 0.376 | 0.13 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.241 | 0.376 | 0.13 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.28 | 0.469 | 0.19 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.348 | 0.462 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.348 | 0.462 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.334 | 0.494 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.55 | 2.04 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.55 | 2.04 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.507 | 2.12 | 1.6 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.243 | 0.316 | 0.073 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.243 | 0.316 | 0.073 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.286 | 0.384 | 0.098 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.268 | 0.384 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.268 | 0.384 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.309 | 0.527 | 0.22 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.278 | 0.379 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.278 | 0.379 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.285 | 0.391 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.438 | 1.66 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.438 | 1.66 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.438 | 2.02 | 1.6 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.201 | 0.26 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.201 | 0.26 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.236 | 0.317 | 0.082 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.222 | 0.325 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.222 | 0.325 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.258 | 0.434 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.278 | 0.38 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.278 | 0.38 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.285 | 0.39 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.438 | 1.66 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.438 | 1.66 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.438 | 2.02 | 1.6 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.201 | 0.26 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.201 | 0.26 | 0.059 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.236 | 0.318 | 0.082 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.222 | 0.325 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.222 | 0.325 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.258 | 0.434 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.302 | 0.411 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.302 | 0.411 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.297 | 0.401 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.573 | 1.86 | 1.3 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.573 | 1.86 | 1.3 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.575 | 1.97 | 1.4 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.192 | 0.261 | 0.069 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.192 | 0.261 | 0.069 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.228 | 0.31 | 0.082 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.245 | 0.445 | 0.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.245 | 0.445 | 0.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.302 | 0.575 | 0.27 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.33 | 0.455 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.33 | 0.455 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.334 | 0.444 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.663 | 2.01 | 1.3 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.663 | 2.01 | 1.3 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.652 | 2.02 | 1.4 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.214 | 0.291 | 0.076 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.214 | 0.291 | 0.076 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.252 | 0.343 | 0.091 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.263 | 0.469 | 0.21 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.263 | 0.469 | 0.21 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.337 | 0.637 | 0.3 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.271 | 0.369 | 0.098 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.271 | 0.369 | 0.098 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.279 | 0.377 | 0.098 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.588 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.588 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.59 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.172 | 0.234 | 0.063 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.172 | 0.234 | 0.063 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.209 | 0.284 | 0.074 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.218 | 0.394 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.218 | 0.394 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.274 | 0.522 | 0.25 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.272 | 0.371 | 0.099 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.272 | 0.371 | 0.099 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.279 | 0.377 | 0.098 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.588 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.588 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.59 | 1.74 | 1.2 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.172 | 0.234 | 0.063 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.172 | 0.234 | 0.063 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.209 | 0.281 | 0.072 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.218 | 0.394 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.218 | 0.394 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.274 | 0.522 | 0.25 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.313 | 0.479 | 0.17 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.313 | 0.479 | 0.17 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.333 | 0.491 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.984 | 1.72 | 0.74 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.984 | 1.72 | 0.74 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.989 | 1.72 | 0.73 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0.257 | 0.369 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.257 | 0.369 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | 0.299 | 0.426 | 0.13 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0.454 | 0.605 | 0.15 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0.454 | 0.605 | 0.15 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | 0.551 | 0.687 | 0.14 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.347 | 0.535 | 0.19 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.347 | 0.535 | 0.19 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.35 | 0.526 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 1.05 | 1.85 | 0.79 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 1.05 | 1.85 | 0.79 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 1.05 | 1.91 | 0.86 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | 0.284 | 0.401 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | 0.284 | 0.401 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | 0.336 | 0.479 | 0.14 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | 0.515 | 0.636 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | 0.515 | 0.636 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | 0.61 | 0.758 | 0.15 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.287 | 0.446 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.287 | 0.446 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.291 | 0.468 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.901 | 1.61 | 0.71 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.901 | 1.61 | 0.71 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.918 | 1.62 | 0.7 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 0.229 | 0.332 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 0.229 | 0.332 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | 0.269 | 0.383 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 0.417 | 0.534 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 0.417 | 0.534 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | 0.503 | 0.628 | 0.13 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.287 | 0.447 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.287 | 0.447 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.291 | 0.471 | 0.18 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.901 | 1.61 | 0.71 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.901 | 1.61 | 0.71 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.918 | 1.62 | 0.7 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | 0.229 | 0.333 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | 0.229 | 0.333 | 0.1 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | 0.269 | 0.384 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | 0.417 | 0.534 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | 0.417 | 0.534 | 0.12 | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | 0.503 | 0.628 | 0.13 | 10 % | (text) | PASS |
| istatic_en | tt_27C_L1_H1 | 0.0635 | 0.0694 | 0.0059 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H0.9 | 0.0485 | 0.0546 | 0.006 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L1.1_H1.1 | 0.0894 | 0.0951 | 0.0057 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H1.1 | 0.071 | 0.0769 | 0.0059 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1_H1 | 0.00863 | 0.0148 | 0.0061 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H0.9 | 0.00712 | 0.0133 | 0.0062 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1.1_H1.1 | 0.0114 | 0.0176 | 0.0062 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H1.1 | 0.00776 | 0.0139 | 0.0062 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1_H1 | 0.608 | 0.609 | 0.00095 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H0.9 | 0.471 | 0.472 | 0.00095 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1.1_H1.1 | 0.808 | 0.809 | 0.00096 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H1.1 | 0.701 | 0.702 | 0.00095 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1_H1 | 0.176 | 0.179 | 0.0025 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H0.9 | 0.134 | 0.139 | 0.0045 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1.1_H1.1 | 0.243 | 0.244 | 0.0016 | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H1.1 | 0.208 | 0.212 | 0.0046 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1_H1 | 0.0429 | 0.0461 | 0.0032 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H0.9 | 0.0335 | 0.037 | 0.0035 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1.1_H1.1 | 0.0588 | 0.0615 | 0.0027 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H1.1 | 0.038 | 0.0413 | 0.0033 | 10 nA | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.08 | 4.971 | 1.62 |
| OUT | 9.41 | 16.57 | 1.76 |
| VDDH | 14.13 | 28.27 | 2 |
| VDDL | 1.13 | 1.86 | 1.65 |
| VSS | 14.33 | 40.95 | 2.86 |
| A (a_124_1378#) | 8.50 | 8.521 | 1 |
| A1 (a_980_1640#) | 2.05 | 2.05 | 1 |
| A2 (a_124_1480#) | 1.80 | 1.805 | 1 |
| AB (a_710_306#) | 6.97 | 6.987 | 1 |
| EN | 3.00 | 5.523 | 1.84 |
| NA (a_1006_224#) | 1.64 | 1.653 | 1.01 |
| Q (a_272_1480#) | 6.03 | 6.071 | 1.01 |
| QB (a_458_1458#) | 8.90 | 8.925 | 1 |
| d1 (a_1512_1640#) | 6.17 | 6.188 | 1 |
| d2 (a_1778_1640#) | 14.49 | 14.53 | 1 |

RC netlist at typical (information, 103 resistors): tpd 2.09 ns (C only 2.08), energy 27.3 pJ (C only 27.2).

## Output strap

Drawn on Metal1, 9.86 um wide (hand analysis: 5.28 um), 1.42 um between its ends. Extracted by Magic: **15.8 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.14 sq): 15.8 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology split_input_en --corners full --mc 40`
