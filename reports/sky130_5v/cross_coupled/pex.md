<!-- zapshift stamp 6223faeb3b5160f2  2026-12-16T18:11:25+00:00  git c3a1974fc907+dirty
     inputs (sha256): record 2ff87b57c617, kit 80d9a82cf267, spec 67936866aa16, kit_base:sky130.yaml bdbbb1dee7e6, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds c4318fe631f4, extracted c7fa68a0911e, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130_5v

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 374.3 um^2 (shifter 96.8, driver 277.5), utilisation 38 %. Extraction: 40 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 0.975 | 1.28 | 0.31 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 0.975 sigma 0.00424 | mean 1.28 sigma 0.00614 worst 1.3 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 0.874 | 1.15 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 0.959 | 1.27 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 0.814 | 1.06 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 0.898 | 1.19 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 0.975 | 1.28 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.07 | 1.42 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 0.905 | 1.19 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 0.993 | 1.32 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.13 | 1.49 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.24 | 1.64 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.05 | 1.38 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.14 | 1.52 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 0.944 | 1.24 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.04 | 1.39 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 0.873 | 1.14 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 0.978 | 1.31 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.06 | 1.4 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.17 | 1.55 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 0.975 | 1.28 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.08 | 1.45 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.22 | 1.62 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.35 | 1.8 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.13 | 1.49 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.24 | 1.67 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 0.813 | 1.06 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 0.884 | 1.16 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.76 | 0.987 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 0.829 | 1.09 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 0.904 | 1.19 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 0.984 | 1.3 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 0.844 | 1.1 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 0.915 | 1.21 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.04 | 1.38 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.14 | 1.5 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 0.973 | 1.28 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.05 | 1.39 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 0.902 | 1.19 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.01 | 1.34 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 0.832 | 1.09 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 0.97 | 1.3 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1 | 1.33 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.12 | 1.49 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 0.926 | 1.21 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.06 | 1.43 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.16 | 1.54 | 0.38 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.29 | 1.72 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.07 | 1.41 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.21 | 1.63 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 0.857 | 1.12 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 0.933 | 1.23 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 0.801 | 1.04 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 0.857 | 1.13 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 0.956 | 1.26 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.04 | 1.38 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 0.89 | 1.17 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 0.95 | 1.26 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.11 | 1.46 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.2 | 1.6 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.03 | 1.35 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.09 | 1.45 | 0.36 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.413 | 0.418 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.429 | 0.435 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.401 | 0.405 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.401 | 0.405 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.477 | 0.482 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.497 | 0.504 | 0.0066 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.462 | 0.467 | 0.005 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.462 | 0.467 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.591 | 0.596 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.619 | 0.625 | 0.0065 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.57 | 0.574 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.57 | 0.574 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.427 | 0.43 | 0.0033 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.445 | 0.449 | 0.0039 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.414 | 0.417 | 0.0029 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.414 | 0.417 | 0.0029 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.493 | 0.498 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.516 | 0.522 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.477 | 0.481 | 0.0043 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.477 | 0.481 | 0.0044 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.611 | 0.618 | 0.0066 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.642 | 0.65 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.588 | 0.593 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.588 | 0.593 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.398 | 0.406 | 0.0072 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.413 | 0.421 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.388 | 0.394 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.388 | 0.394 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.461 | 0.467 | 0.0066 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.479 | 0.487 | 0.0076 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.447 | 0.453 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.447 | 0.453 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.572 | 0.575 | 0.0036 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.597 | 0.602 | 0.005 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.553 | 0.555 | 0.0025 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.553 | 0.556 | 0.0026 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.422 | 0.427 | 0.005 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.44 | 0.445 | 0.0055 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.409 | 0.413 | 0.0045 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.409 | 0.413 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.488 | 0.493 | 0.0053 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.51 | 0.516 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.472 | 0.476 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.472 | 0.476 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.606 | 0.61 | 0.0044 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.636 | 0.642 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.583 | 0.586 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.583 | 0.586 | 0.0033 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.406 | 0.41 | 0.0039 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.436 | 0.44 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.393 | 0.398 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.393 | 0.398 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.467 | 0.475 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.504 | 0.512 | 0.0089 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.453 | 0.458 | 0.0055 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.453 | 0.458 | 0.0056 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.577 | 0.583 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.604 | 0.612 | 0.0087 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.558 | 0.562 | 0.0045 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.558 | 0.563 | 0.0046 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.578 | 1.24 | 0.66 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.587 | 1.27 | 0.68 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.56 | 1.19 | 0.63 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.377 | 0.923 | 0.55 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.696 | 1.48 | 0.78 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.748 | 1.58 | 0.84 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.65 | 1.39 | 0.74 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.5 | 1.17 | 0.67 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.81 | 1.78 | 0.97 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.908 | 1.96 | 1.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.73 | 1.63 | 0.9 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.617 | 1.48 | 0.86 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.682 | 1.41 | 0.73 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.689 | 1.44 | 0.75 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.66 | 1.36 | 0.7 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.436 | 1.02 | 0.58 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.832 | 1.7 | 0.87 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.893 | 1.82 | 0.92 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.777 | 1.59 | 0.81 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.597 | 1.33 | 0.73 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.991 | 2.06 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.11 | 2.27 | 1.2 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.896 | 1.88 | 0.99 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.765 | 1.7 | 0.94 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.486 | 1.08 | 0.59 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.494 | 1.11 | 0.61 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.471 | 1.04 | 0.57 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.321 | 0.824 | 0.5 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.577 | 1.28 | 0.71 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.619 | 1.37 | 0.75 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.539 | 1.2 | 0.67 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.413 | 1.03 | 0.62 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.651 | 1.53 | 0.88 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.732 | 1.68 | 0.95 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.584 | 1.4 | 0.82 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.487 | 1.27 | 0.79 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.571 | 1.23 | 0.66 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.583 | 1.27 | 0.69 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.555 | 1.18 | 0.63 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.39 | 0.942 | 0.55 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.679 | 1.46 | 0.78 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.728 | 1.56 | 0.84 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.638 | 1.37 | 0.73 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.502 | 1.18 | 0.68 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.785 | 1.75 | 0.97 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.876 | 1.93 | 1.1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.712 | 1.61 | 0.9 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.614 | 1.48 | 0.87 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.578 | 1.23 | 0.66 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.579 | 1.25 | 0.67 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.559 | 1.19 | 0.63 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.344 | 0.874 | 0.53 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.71 | 1.5 | 0.79 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.765 | 1.6 | 0.84 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.659 | 1.4 | 0.74 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.49 | 1.16 | 0.67 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.835 | 1.81 | 0.97 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.944 | 2 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.746 | 1.65 | 0.9 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.62 | 1.48 | 0.86 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.695 sigma 0.0239 | mean 1.48 sigma 0.0353 worst 1.57 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.585 | 0.632 | 0.047 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.345 | 0.416 | 0.072 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.887 | 0.934 | 0.047 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.536 | 0.722 | 0.19 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.169 | 0.265 | 0.096 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.157 | 0.239 | 0.082 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.274 | 0.608 | 0.33 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.237 | 0.764 | 0.53 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.76 | 4.89 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 3.2 | 3.29 | 0.087 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.27 | 7.4 | 0.13 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.3 | 3.58 | 0.28 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 1.89 | 1.98 | 0.092 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.35 | 1.4 | 0.051 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.86 | 2.72 | -0.14 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.48 | 1.45 | -0.035 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.648 | 0.941 | 0.29 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.539 | 0.771 | 0.23 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.908 | 1.19 | 0.28 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.905 | 1.23 | 0.32 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 63 | 65.9 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 63.3 | 66.3 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 63.9 | 66.9 | 3 | 68.9 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 62.7 | 65.4 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 62.9 | 65.7 | 2.8 | 68.9 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 63.4 | 66.3 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 63.5 | 66.5 | 3 | 68.9 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 63.8 | 66.9 | 3.1 | 68.9 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 64.4 | 67.6 | 3.2 | 68.9 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 63.2 | 66.1 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 63.5 | 66.4 | 3 | 68.9 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 64 | 67.1 | 3.1 | 68.9 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 63 | 65.8 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 63.3 | 66.2 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 63.8 | 66.8 | 3 | 68.9 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 50.6 | 52.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 77.1 | 80.8 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 77.5 | 81.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 50.9 | 53.1 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 77.4 | 81.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 77.7 | 81.8 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 51.3 | 53.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 78 | 81.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 78.3 | 82.4 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 50.3 | 52.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 76.5 | 80.1 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 77 | 80.8 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 50.6 | 52.7 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 76.8 | 80.4 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 77.2 | 81 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 51 | 53.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 77.4 | 81.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 77.7 | 81.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 50.9 | 53.2 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 77.7 | 81.7 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 78.1 | 82.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 51.2 | 53.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 78 | 82.1 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 78.4 | 82.7 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 51.7 | 54.2 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 78.6 | 82.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 79 | 83.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 50.7 | 53 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 77.2 | 81 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 77.9 | 82.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 51 | 53.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 77.5 | 81.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 78.1 | 82.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 51.5 | 53.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 78.1 | 82.1 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 78.6 | 83 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 50.5 | 52.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 77 | 80.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 77.2 | 81.2 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 50.8 | 53 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 77.3 | 81.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 77.5 | 81.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 51.3 | 53.6 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 77.8 | 81.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 78.1 | 82.1 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -6.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -9.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -2.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -7.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -5.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -1.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -2.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -4.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -2.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -2.5e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -2.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -4.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -3.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -8.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -2.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -4.4e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -1.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -7.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -2.6e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 4.44e-08 | mean 100 sigma 2.33e-08 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00014 | 0.00014 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0001 | 0.0001 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 96.5 | 98.3 | 1.8 | 100 % | (text) | PASS |
| vstress | tt_-40C_L0.9_H0.9 | 87.2 | 88.8 | 1.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 106 | 108 | 1.9 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 105 | 107 | 1.5 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 96.6 | 98.3 | 1.7 | 100 % | (text) | PASS |
| vstress | tt_27C_L0.9_H0.9 | 87.3 | 88.8 | 1.5 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 106 | 108 | 1.8 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 105 | 107 | 1.5 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 96.6 | 98.1 | 1.5 | 100 % | (text) | PASS |
| vstress | tt_125C_L0.9_H0.9 | 87.2 | 88.6 | 1.4 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 106 | 108 | 1.7 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 105 | 107 | 1.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 96.6 | 98.4 | 1.8 | 100 % | (text) | PASS |
| vstress | ss_-40C_L0.9_H0.9 | 87.2 | 88.9 | 1.7 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 106 | 108 | 2.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 105 | 107 | 1.6 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 96.6 | 98.4 | 1.8 | 100 % | (text) | PASS |
| vstress | ss_27C_L0.9_H0.9 | 87.3 | 88.9 | 1.6 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 106 | 108 | 2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 106 | 107 | 1.5 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 96.6 | 98.2 | 1.6 | 100 % | (text) | PASS |
| vstress | ss_125C_L0.9_H0.9 | 87.2 | 88.6 | 1.4 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 106 | 108 | 1.7 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 105 | 107 | 1.4 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 96.5 | 98.1 | 1.6 | 100 % | (text) | PASS |
| vstress | ff_-40C_L0.9_H0.9 | 87.2 | 88.7 | 1.5 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 106 | 108 | 1.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 105 | 107 | 1.4 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 96.5 | 98.1 | 1.6 | 100 % | (text) | PASS |
| vstress | ff_27C_L0.9_H0.9 | 87.2 | 88.6 | 1.4 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 106 | 108 | 1.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 105 | 107 | 1.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 96.5 | 97.9 | 1.4 | 100 % | (text) | PASS |
| vstress | ff_125C_L0.9_H0.9 | 87.1 | 88.4 | 1.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 106 | 107 | 1.6 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 105 | 106 | 1.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 96.5 | 98 | 1.5 | 100 % | (text) | PASS |
| vstress | sf_-40C_L0.9_H0.9 | 87.2 | 88.4 | 1.2 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 106 | 107 | 1.6 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 105 | 106 | 1.2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 96.6 | 98 | 1.4 | 100 % | (text) | PASS |
| vstress | sf_27C_L0.9_H0.9 | 87.2 | 88.4 | 1.2 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 106 | 107 | 1.5 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 105 | 106 | 1.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 96.6 | 97.8 | 1.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L0.9_H0.9 | 87.2 | 88.2 | 1 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 106 | 107 | 1.4 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 105 | 106 | 0.9 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 96.5 | 98.5 | 2 | 100 % | (text) | PASS |
| vstress | fs_-40C_L0.9_H0.9 | 87.2 | 89.1 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 106 | 108 | 2.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 105 | 107 | 1.8 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 96.5 | 98.5 | 2 | 100 % | (text) | PASS |
| vstress | fs_27C_L0.9_H0.9 | 87.2 | 89 | 1.8 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 106 | 108 | 2.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 105 | 107 | 1.8 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 96.4 | 98.3 | 1.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L0.9_H0.9 | 87.1 | 88.8 | 1.7 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 106 | 108 | 2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 105 | 107 | 1.6 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.8 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 102 | 100 | -1.4 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.33 | 5.313 | 1.59 |
| OUT | 32.29 | 56.12 | 1.74 |
| VDDH | 51.35 | 81.11 | 1.58 |
| VDDL | 1.32 | 1.88 | 1.42 |
| VSS | 45.09 | 101.6 | 2.25 |
| INB (a_167_185#) | 3.49 | 3.503 | 1 |
| Q (a_219_1563#) | 5.75 | 5.793 | 1.01 |
| QB (a_325_1660#) | 5.64 | 5.687 | 1.01 |
| d1 (a_1479_1660#) | 5.08 | 5.107 | 1.01 |
| d2 (a_1755_1660#) | 7.00 | 7.043 | 1.01 |
| d3 (a_2031_1660#) | 23.86 | 24.03 | 1.01 |

RC netlist at typical (information, 248 resistors): tpd 1.35 ns (C only 1.28), energy 66.8 pJ (C only 66.3).

## Output strap

Not measured: /work/main/stackup/sky130_5v.xml: stackup file not found (write it with 'python -m zapshift stackup')

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130_5v --topology cross_coupled --corners full --mc 40`
