<!-- zapshift stamp e72c36baccda7ade  2026-12-16T21:50:27+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): record 5176c8c72f67, kit 60802430a1c6, spec 67936866aa16, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 06504453d6d9, extracted 453fccd22de5, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches (ci corners, no Monte Carlo; blank at the other corners).

Block 385.6 um^2 (shifter 139.3, driver 246.3), utilisation 36 %. Extraction: 47 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.36 | 1.71 | 0.35 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 1.71 sigma 0.0111 worst 1.74 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | n/a | 1.58 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | n/a | 1.89 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | n/a | 1.39 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | n/a | 1.71 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.36 | 1.71 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | n/a | 1.99 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | n/a | 1.52 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | n/a | 1.78 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | n/a | 1.9 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | n/a | 2.15 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | n/a | 1.72 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | n/a | 1.91 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | n/a | 1.76 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | n/a | 2.14 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | n/a | 1.53 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | n/a | 1.93 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | n/a | 1.9 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | n/a | 2.24 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | n/a | 1.68 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | n/a | 1.99 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | n/a | 2.1 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.89 | 2.4 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | n/a | 1.89 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | n/a | 2.12 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | n/a | 1.43 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | n/a | 1.68 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.02 | 1.27 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | n/a | 1.52 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | n/a | 1.55 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | n/a | 1.77 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.13 | 1.39 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | n/a | 1.6 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | n/a | 1.73 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | n/a | 1.94 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | n/a | 1.58 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | n/a | 1.73 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | n/a | 1.56 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | n/a | 1.84 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | n/a | 1.38 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.28 | 1.67 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | n/a | 1.7 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | n/a | 1.97 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | n/a | 1.52 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | n/a | 1.77 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | n/a | 1.91 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | n/a | 2.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | n/a | 1.73 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | n/a | 1.93 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | n/a | 1.63 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.52 | 1.99 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | n/a | 1.42 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | n/a | 1.81 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | n/a | 1.74 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | n/a | 2.04 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | n/a | 1.54 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | n/a | 1.83 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | n/a | 1.91 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | n/a | 2.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | n/a | 1.72 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | n/a | 1.92 | n/a | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | n/a | 0.582 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | n/a | 0.654 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | n/a | 0.531 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | n/a | 0.531 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.665 | 0.678 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | n/a | 0.757 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | n/a | 0.619 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | n/a | 0.619 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | n/a | 0.805 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | n/a | 0.892 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | n/a | 0.745 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | n/a | 0.745 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | n/a | 0.622 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | n/a | 0.703 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | n/a | 0.565 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | n/a | 0.565 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | n/a | 0.724 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | n/a | 0.814 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | n/a | 0.659 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | n/a | 0.659 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | n/a | 0.86 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.934 | 0.957 | 0.023 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | n/a | 0.786 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | n/a | 0.786 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | n/a | 0.546 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | n/a | 0.608 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.496 | 0.5 | 0.0042 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | n/a | 0.5 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | n/a | 0.634 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | n/a | 0.704 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.572 | 0.583 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | n/a | 0.583 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | n/a | 0.755 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | n/a | 0.832 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | n/a | 0.71 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | n/a | 0.71 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | n/a | 0.563 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | n/a | 0.612 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | n/a | 0.529 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.523 | 0.529 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | n/a | 0.659 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | n/a | 0.717 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | n/a | 0.829 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | n/a | 0.903 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | n/a | 0.618 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.692 | 0.703 | 0.01 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | n/a | 0.559 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | n/a | 0.559 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | n/a | 0.718 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | n/a | 0.81 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | n/a | 0.651 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | n/a | 0.651 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | n/a | 0.848 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | n/a | 0.948 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | n/a | 0.774 | n/a | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | n/a | 0.785 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | n/a | 1.27 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | n/a | 0.56 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | n/a | 1.98 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.617 | 0.507 | -0.11 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | n/a | 0.773 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | n/a | 0.381 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | n/a | 1.49 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | n/a | 0.217 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | n/a | 0.302 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | n/a | 0.184 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | n/a | 0.995 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | n/a | 0.904 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | n/a | 1.55 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | n/a | 0.608 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | n/a | 2.39 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | n/a | 0.539 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | n/a | 0.887 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | n/a | 0.375 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | n/a | 1.75 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | n/a | 0.15 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.521 | 0.255 | -0.27 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | n/a | 0.107 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | n/a | 1.09 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | n/a | 0.702 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | n/a | 1.07 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.603 | 0.535 | -0.068 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | n/a | 1.67 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | n/a | 0.483 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | n/a | 0.684 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.561 | 0.394 | -0.17 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | n/a | 1.29 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | n/a | 0.267 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | n/a | 0.329 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | n/a | 0.248 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | n/a | 0.919 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | n/a | 0.673 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | n/a | 1.06 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | n/a | 0.491 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.33 | 1.72 | 0.39 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | n/a | 0.444 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | n/a | 0.669 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | n/a | 0.338 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | n/a | 1.35 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | n/a | 0.204 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | n/a | 0.286 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | n/a | 0.17 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | n/a | 0.948 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | n/a | 0.986 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.34 | 1.7 | 0.36 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | n/a | 0.676 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | n/a | 2.5 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | n/a | 0.63 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | n/a | 1 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | n/a | 0.459 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | n/a | 1.8 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | n/a | 0.267 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | n/a | 0.379 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | n/a | 0.223 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | n/a | 1.13 | n/a | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 0.504 sigma 0.0712 worst 0.653 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0874 | 0.221 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | n/a | 0.23 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | n/a | 0.201 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | n/a | 0.229 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | n/a | 0.193 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0405 | 0.174 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | n/a | 0.159 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | n/a | 0.223 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | n/a | 0.311 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | n/a | 0.268 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.242 | 0.363 | 0.12 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | n/a | 0.362 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | n/a | 0.245 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | n/a | 0.164 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | n/a | 0.263 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.0372 | 0.197 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | n/a | 0.7 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.429 | 0.611 | 0.18 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | n/a | 0.754 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | n/a | 0.753 | n/a | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | n/a | 27.2 | n/a | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.4 | 27.3 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | n/a | 27 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | n/a | 27.2 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.5 | 27.4 | 0.95 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.3 | 27.3 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | n/a | 27.8 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.3 | 27.2 | 0.92 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | n/a | 27.4 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.2 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | n/a | 27.3 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | n/a | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | n/a | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.4 | 22.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | n/a | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | n/a | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | n/a | 22.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | n/a | 33.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | n/a | 33.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.1 | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | n/a | 33.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | 6.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 3.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean n/a sigma n/a | mean 100 sigma 5.21e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00021 | 0.00021 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.0002 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | n/a | 97.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H0.9 | n/a | 89 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H1.1 | n/a | 89 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1_H1 | 92.8 | 97.1 | 4.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H0.9 | n/a | 88.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H1.1 | n/a | 88.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1_H1 | n/a | 96.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H0.9 | n/a | 87.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H1.1 | n/a | 87.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1_H1 | n/a | 98.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H0.9 | n/a | 89.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H1.1 | n/a | 89.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1_H1 | n/a | 97.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H0.9 | n/a | 89.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H1.1 | n/a | 89.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1_H1 | n/a | 97.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H0.9 | 84 | 88.5 | 4.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H1.1 | n/a | 88.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1_H1 | n/a | 96.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H0.9 | n/a | 88.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 | 102 | 105 | 3.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H1.1 | n/a | 88.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1_H1 | n/a | 96.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H0.9 | n/a | 87.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 | 102 | 105 | 3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H1.1 | n/a | 87.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1_H1 | n/a | 95.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H0.9 | n/a | 87 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H1.1 | n/a | 86.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1_H1 | n/a | 97.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H0.9 | n/a | 88.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H1.1 | 84.1 | 88.8 | 4.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1_H1 | n/a | 97 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H0.9 | n/a | 88.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H1.1 | n/a | 88.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1_H1 | n/a | 96.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H0.9 | n/a | 87.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H1.1 | n/a | 87.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1_H1 | n/a | 97.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H0.9 | 83.8 | 89.2 | 5.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H1.1 | n/a | 89.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1_H1 | n/a | 97.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H0.9 | n/a | 88.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H1.1 | n/a | 88.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1_H1 | n/a | 96.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H0.9 | n/a | 87.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H1.1 | n/a | 87.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 5.30 | 8.585 | 1.62 |
| OUT | 29.44 | 51.52 | 1.75 |
| VDDH | 52.94 | 81.15 | 1.53 |
| VDDL | 1.02 | 1.42 | 1.39 |
| VSS | 50.27 | 104.7 | 2.08 |
| A1 (a_871_1500#) | 1.82 | 1.822 | 1 |
| A2 (a_319_1500#) | 2.29 | 2.294 | 1 |
| INB (a_181_185#) | 5.63 | 5.66 | 1.01 |
| Q (a_595_1500#) | 7.41 | 7.484 | 1.01 |
| QB (a_219_1403#) | 7.06 | 7.133 | 1.01 |
| d1 (a_2125_1500#) | 4.09 | 4.112 | 1 |
| d2 (a_2401_1500#) | 8.08 | 8.141 | 1.01 |
| d3 (a_2677_1500#) | 23.60 | 23.81 | 1.01 |

RC netlist at typical (information, 275 resistors): tpd 1.79 ns (C only 1.71), energy 27.6 pJ (C only 27.3).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 2.85 um between its ends. Extracted by Magic: **67.6 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.54 sq): 67.6 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology split_input --corners full --mc 40`
