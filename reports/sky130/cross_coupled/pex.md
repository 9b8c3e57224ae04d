<!-- zapshift stamp 4ba2cedb633ff009  2026-12-16T21:53:24+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): record b9dce559b9ff, kit 60802430a1c6, spec 67936866aa16, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 9855b2c211e9, extracted 55ff03fb9d72, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches (ci corners, no Monte Carlo; blank at the other corners).

Block 339.0 um^2 (shifter 84.1, driver 254.9), utilisation 36 %. Extraction: 45 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.3 | 1.72 | 0.42 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 1.72 sigma 0.00682 worst 1.73 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | n/a | 1.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | n/a | 1.74 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | n/a | 1.33 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | n/a | 1.44 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.3 | 1.72 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | n/a | 1.98 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | n/a | 1.53 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | n/a | 1.63 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | n/a | 2 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | n/a | 2.28 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | n/a | 1.8 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | n/a | 1.9 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | n/a | 1.67 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | n/a | 1.96 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | n/a | 1.47 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | n/a | 1.6 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | n/a | 1.91 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | n/a | 2.23 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | n/a | 1.69 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | n/a | 1.81 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | n/a | 2.23 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.85 | 2.56 | 0.71 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | n/a | 1.98 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | n/a | 2.11 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | n/a | 1.39 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | n/a | 1.59 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.98 | 1.25 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | n/a | 1.33 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | n/a | 1.58 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | n/a | 1.8 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.1 | 1.42 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | n/a | 1.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | n/a | 1.83 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | n/a | 2.06 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | n/a | 1.66 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | n/a | 1.75 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | n/a | 1.53 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | n/a | 1.79 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | n/a | 1.35 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.17 | 1.52 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | n/a | 1.75 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | n/a | 2.03 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | n/a | 1.56 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | n/a | 1.71 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | n/a | 2.05 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | n/a | 2.35 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | n/a | 1.84 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | n/a | 1.99 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | n/a | 1.49 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.3 | 1.73 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | n/a | 1.32 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | n/a | 1.42 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | n/a | 1.69 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | n/a | 1.95 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | n/a | 1.51 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | n/a | 1.58 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | n/a | 1.97 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | n/a | 2.24 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | n/a | 1.77 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | n/a | 1.84 | n/a | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | n/a | 0.577 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | n/a | 0.647 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | n/a | 0.527 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | n/a | 0.527 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.658 | 0.674 | 0.016 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | n/a | 0.752 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | n/a | 0.803 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | n/a | 0.889 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | n/a | 0.746 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | n/a | 0.746 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | n/a | 0.617 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | n/a | 0.697 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | n/a | 0.56 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | n/a | 0.56 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | n/a | 0.721 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | n/a | 0.809 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | n/a | 0.656 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | n/a | 0.656 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | n/a | 0.858 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.928 | 0.955 | 0.027 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | n/a | 0.785 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | n/a | 0.785 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | n/a | 0.541 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | n/a | 0.602 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.49 | 0.497 | 0.0063 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | n/a | 0.497 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | n/a | 0.631 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | n/a | 0.699 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.567 | 0.58 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | n/a | 0.58 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | n/a | 0.756 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | n/a | 0.827 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | n/a | 0.711 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | n/a | 0.711 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | n/a | 0.556 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | n/a | 0.607 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | n/a | 0.522 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.509 | 0.522 | 0.013 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | n/a | 0.654 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | n/a | 0.711 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | n/a | 0.612 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | n/a | 0.612 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | n/a | 0.821 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | n/a | 0.894 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | n/a | 0.767 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | n/a | 0.767 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | n/a | 0.612 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.68 | 0.695 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | n/a | 0.554 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | n/a | 0.554 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | n/a | 0.712 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | n/a | 0.803 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | n/a | 0.646 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | n/a | 0.646 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | n/a | 0.843 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | n/a | 0.941 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | n/a | 0.77 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | n/a | 0.77 | n/a | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | n/a | 0.278 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | n/a | 0.446 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | n/a | 0.147 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | n/a | 0.058 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.567 | 0.476 | -0.09 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | n/a | 0.707 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | n/a | 0.306 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | n/a | 0.157 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | n/a | 0.624 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | n/a | 0.895 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | n/a | 0.423 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | n/a | 0.338 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | n/a | 0.372 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | n/a | 0.557 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | n/a | 0.217 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | n/a | 0.0615 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | n/a | 0.612 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | n/a | 0.875 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | n/a | 0.408 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | n/a | 0.211 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | n/a | 0.783 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.569 | 1.1 | 0.53 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | n/a | 0.544 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | n/a | 0.442 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | n/a | 0.366 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | n/a | 0.508 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.49 | 0.267 | -0.22 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | n/a | 0.139 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | n/a | 0.512 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | n/a | 0.702 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.509 | 0.381 | -0.13 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | n/a | 0.298 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | n/a | 0.593 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | n/a | 0.814 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | n/a | 0.437 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | n/a | 0.397 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | n/a | 0.329 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | n/a | 0.507 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | n/a | 0.193 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.725 | 0.0065 | -0.72 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | n/a | 0.536 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | n/a | 0.774 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | n/a | 0.359 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | n/a | 0.206 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | n/a | 0.677 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | n/a | 0.96 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | n/a | 0.468 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | n/a | 0.387 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | n/a | 0.199 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.596 | 0.344 | -0.25 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | n/a | 0.0827 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | n/a | 0.155 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | n/a | 0.391 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | n/a | 0.603 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | n/a | 0.234 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | n/a | 0.071 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | n/a | 0.542 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | n/a | 0.794 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | n/a | 0.355 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | n/a | 0.258 | n/a | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 0.486 sigma 0.0481 worst 0.588 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.418 | 0.558 | 0.14 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | n/a | 0.374 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | n/a | 0.735 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | n/a | 0.374 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | n/a | 0.158 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.0479 | 0.152 | 0.1 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | n/a | 0.154 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | n/a | 0.157 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | n/a | 4.29 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | n/a | 2.88 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 6.23 | 6.39 | 0.16 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | n/a | 2.93 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | n/a | 1.81 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | n/a | 1.3 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | n/a | 2.5 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.27 | 1.36 | 0.091 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | n/a | 0.64 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.284 | 0.579 | 0.3 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | n/a | 0.733 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | n/a | 0.674 | n/a | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | n/a | 27.1 | n/a | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.3 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | n/a | 27 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | n/a | 27.1 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.4 | 27.4 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.2 | 27.3 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.4 | 27.5 | 1.1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | n/a | 27.8 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.1 | 27.1 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | n/a | 27.3 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.1 | 27.1 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | n/a | 27.3 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | n/a | 27.6 | n/a | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | n/a | 33 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | n/a | 21.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | n/a | 32.8 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | n/a | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.3 | 22 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | n/a | 22.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | n/a | 22.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | n/a | 34 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | n/a | 34 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | n/a | 33 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | n/a | 33.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | n/a | 33.7 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -8.6e-08 | 90 % | (text) | PASS |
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
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -5.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -7.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean n/a sigma n/a | mean 100 sigma 4.84e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.0002 | 0.00021 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.0002 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | n/a | 98.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H0.9 | n/a | 90.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H1.1 | n/a | 90.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1_H1 | 95.9 | 98.3 | 2.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H0.9 | n/a | 90 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H1.1 | n/a | 90 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1_H1 | n/a | 98 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H0.9 | n/a | 89.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H1.1 | n/a | 89.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1_H1 | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H0.9 | n/a | 92.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 | n/a | 108 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H1.1 | n/a | 92.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1_H1 | n/a | 99.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H0.9 | n/a | 91.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 | n/a | 108 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H1.1 | n/a | 91.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1_H1 | n/a | 99.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H0.9 | 88.4 | 90.6 | 2.2 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 | n/a | 108 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H1.1 | n/a | 90.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1_H1 | n/a | 97.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H0.9 | n/a | 89.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 | 104 | 106 | 2.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H1.1 | n/a | 89.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1_H1 | n/a | 97.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H0.9 | n/a | 88.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 | 104 | 106 | 1.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H1.1 | n/a | 88.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1_H1 | n/a | 96.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H0.9 | n/a | 88.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H1.1 | n/a | 88.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1_H1 | n/a | 98.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H0.9 | n/a | 90.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H1.1 | 87.7 | 90.3 | 2.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1_H1 | n/a | 97.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H0.9 | n/a | 89.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H1.1 | n/a | 89.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1_H1 | n/a | 97.6 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H0.9 | n/a | 89 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H1.1 | n/a | 89 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1_H1 | n/a | 98.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H0.9 | 88.3 | 91.4 | 3.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H1.1 | n/a | 91.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1_H1 | n/a | 98.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H0.9 | n/a | 90.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H1.1 | n/a | 90.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1_H1 | n/a | 98.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H0.9 | n/a | 89.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 | n/a | 107 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H1.1 | n/a | 89.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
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
| IN | 3.18 | 5.175 | 1.63 |
| OUT | 31.49 | 54.97 | 1.75 |
| VDDH | 50.45 | 79.01 | 1.57 |
| VDDL | 1.23 | 1.743 | 1.42 |
| VSS | 43.88 | 98.74 | 2.25 |
| INB (a_167_185#) | 3.31 | 3.324 | 1.01 |
| Q (a_219_1212#) | 5.24 | 5.271 | 1.01 |
| QB (a_419_1309#) | 5.41 | 5.44 | 1.01 |
| d1 (a_1621_1309#) | 3.23 | 3.237 | 1 |
| d2 (a_1897_1309#) | 6.02 | 6.059 | 1.01 |
| d3 (a_2173_1309#) | 24.65 | 24.83 | 1.01 |

RC netlist at typical (information, 271 resistors): tpd 1.78 ns (C only 1.72), energy 27.5 pJ (C only 27.3).

## Output strap

Drawn on met1, 5.28 um wide (hand analysis: 5.28 um), 1.87 um between its ends. Extracted by Magic: **44.3 mOhm**; predicted from the stackup XML (Rs 125.0 mOhm/sq x 0.35 sq): 44.3 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130 --topology cross_coupled --corners full --mc 40`
