<!-- zapshift stamp 6a1ce590ba20b156  2026-12-16T09:58:26+00:00  git 655858177281
     inputs (sha256): record 5e9833ba71b6, kit 80d9a82cf267, spec 634e52c6af00, kit_base:sky130.yaml 8fe53dd93941, template:blocks/cross_coupled.spice.j2 798fd05225ab, template:benches/common.j2 07023babbb8e, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 18127f743db5, template:benches/static.cir.j2 d556102cc065, template:benches/transient.cir.j2 6ca57312ea19, gds b166dcbf61b7, extracted 2130d89dbc79, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: FAIL
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: cross_coupled on sky130_5v

**Verdict: FAIL** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 366.6 um^2 (shifter 93.3, driver 273.4), utilisation 36 %. Extraction: 40 transistor fingers -> 16 devices, matching the schematic's 16 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 0.994 | 1.23 | 0.24 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 0.995 sigma 0.00264 | mean 1.23 sigma 0.00356 worst 1.24 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 0.898 | 1.12 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 0.981 | 1.24 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 0.84 | 1.03 | 0.19 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 0.923 | 1.19 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 0.994 | 1.23 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.08 | 1.36 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 0.931 | 1.15 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.01 | 1.29 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.15 | 1.43 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.25 | 1.56 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.08 | 1.33 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.15 | 1.47 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 0.961 | 1.2 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.06 | 1.35 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 0.892 | 1.1 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 0.997 | 1.3 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.06 | 1.33 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.17 | 1.48 | 0.31 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 0.989 | 1.23 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.08 | 1.41 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.23 | 1.53 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 1.34 | 1.69 | 0.35 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.15 | 1.42 | 0.27 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.23 | 1.59 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 0.844 | 1.04 | 0.2 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 0.912 | 1.14 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.795 | 0.974 | 0.18 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 0.861 | 1.1 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 0.934 | 1.15 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.01 | 1.25 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 0.88 | 1.08 | 0.2 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 0.94 | 1.2 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.08 | 1.33 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.16 | 1.44 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.02 | 1.25 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.08 | 1.36 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 0.912 | 1.14 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.01 | 1.29 | 0.28 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 0.85 | 1.05 | 0.2 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 0.962 | 1.28 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.01 | 1.27 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.11 | 1.42 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 0.944 | 1.17 | 0.22 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.05 | 1.39 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.18 | 1.47 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.28 | 1.62 | 0.34 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.1 | 1.36 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.2 | 1.56 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 0.892 | 1.1 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 0.974 | 1.22 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 0.835 | 1.03 | 0.19 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 0.908 | 1.16 | 0.25 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 0.984 | 1.22 | 0.23 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.07 | 1.33 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 0.922 | 1.13 | 0.21 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 0.985 | 1.25 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.14 | 1.4 | 0.26 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.23 | 1.52 | 0.29 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.07 | 1.3 | 0.24 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.12 | 1.41 | 0.29 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.413 | 0.418 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.429 | 0.435 | 0.006 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.401 | 0.405 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.401 | 0.406 | 0.0048 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.477 | 0.483 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.497 | 0.504 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.462 | 0.467 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.462 | 0.467 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.591 | 0.597 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.62 | 0.626 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.571 | 0.575 | 0.0043 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.571 | 0.575 | 0.0043 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.427 | 0.431 | 0.0034 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.446 | 0.449 | 0.004 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.414 | 0.417 | 0.003 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.414 | 0.417 | 0.003 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.494 | 0.499 | 0.0051 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.516 | 0.522 | 0.0061 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.477 | 0.482 | 0.0045 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.477 | 0.482 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.611 | 0.618 | 0.0071 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.642 | 0.651 | 0.0086 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.588 | 0.594 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.588 | 0.594 | 0.0059 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.399 | 0.406 | 0.0073 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.413 | 0.422 | 0.0081 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.388 | 0.395 | 0.0068 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.388 | 0.395 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.461 | 0.468 | 0.0067 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.479 | 0.487 | 0.0078 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.447 | 0.454 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.447 | 0.454 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.572 | 0.577 | 0.0041 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.598 | 0.603 | 0.0055 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.554 | 0.557 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.554 | 0.557 | 0.0032 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.422 | 0.427 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.44 | 0.446 | 0.0058 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.409 | 0.413 | 0.0045 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.409 | 0.413 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.488 | 0.494 | 0.0053 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.511 | 0.517 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.472 | 0.477 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.472 | 0.477 | 0.0048 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.606 | 0.611 | 0.0049 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.637 | 0.643 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.584 | 0.587 | 0.0037 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.584 | 0.587 | 0.0038 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.406 | 0.41 | 0.0042 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.436 | 0.44 | 0.004 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.393 | 0.399 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.393 | 0.399 | 0.0052 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.467 | 0.475 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.504 | 0.512 | 0.0089 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.453 | 0.459 | 0.0057 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.453 | 0.459 | 0.0057 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.578 | 0.584 | 0.0062 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.604 | 0.612 | 0.0083 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.559 | 0.564 | 0.005 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.559 | 0.564 | 0.0052 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.946 | 0.504 | -0.44 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 1.04 | 0.599 | -0.45 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.899 | 0.479 | -0.42 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 1.13 | 0.879 | -0.25 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 1.03 | 0.503 | -0.52 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 1.11 | 0.554 | -0.56 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.985 | 0.497 | -0.49 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 1.18 | 0.832 | -0.35 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.21 | 0.589 | -0.62 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 1.28 | 0.603 | -0.68 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.16 | 0.596 | -0.57 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 1.31 | 0.854 | -0.46 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.967 | 0.459 | -0.51 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 1.1 | 0.6 | -0.5 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.9 | 0.413 | -0.49 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 1.2 | 0.924 | -0.27 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 1.04 | 0.433 | -0.61 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 1.15 | 0.513 | -0.63 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.978 | 0.414 | -0.56 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 1.22 | 0.833 | -0.39 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 1.2 | 0.492 | -0.71 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.29 | 0.519 | -0.77 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 1.14 | 0.492 | -0.65 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 1.33 | 0.805 | -0.52 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.936 | 0.558 | -0.38 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 1.01 | 0.618 | -0.39 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.906 | 0.55 | -0.36 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.09 | 0.867 | -0.22 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 1.03 | 0.574 | -0.45 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 1.08 | 0.603 | -0.48 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.999 | 0.58 | -0.42 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 1.15 | 0.85 | -0.3 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.22 | 0.676 | -0.54 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.27 | 0.68 | -0.59 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.19 | 0.692 | -0.5 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 1.31 | 0.908 | -0.4 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.926 | 0.489 | -0.44 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 1.03 | 0.602 | -0.43 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.877 | 0.457 | -0.42 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 1.13 | 0.939 | -0.2 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 1.02 | 0.497 | -0.52 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 1.11 | 0.569 | -0.54 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.972 | 0.482 | -0.49 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 1.19 | 0.906 | -0.29 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.22 | 0.598 | -0.62 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.3 | 0.632 | -0.67 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.17 | 0.597 | -0.57 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 1.34 | 0.939 | -0.41 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.986 | 0.562 | -0.42 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.1 | 0.672 | -0.43 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.934 | 0.529 | -0.41 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 1.18 | 0.921 | -0.26 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 1.06 | 0.548 | -0.51 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 1.14 | 0.601 | -0.54 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 1.01 | 0.538 | -0.47 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 1.2 | 0.842 | -0.36 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.21 | 0.606 | -0.61 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 1.28 | 0.617 | -0.67 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.17 | 0.614 | -0.56 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 1.31 | 0.835 | -0.48 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 1.03 sigma 0.0187 | mean 0.502 sigma 0.0282 worst 0.565 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.795 | 0.829 | 0.034 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.332 | 0.397 | 0.065 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 1.1 | 1.32 | 0.23 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.75 | 1.34 | 0.59 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.292 | 0.667 | 0.37 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.266 | 0.553 | 0.29 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.502 | 1.2 | 0.7 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.236 | 0.824 | 0.59 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 4.78 | 4.86 | 0.082 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 3.25 | 3.23 | -0.018 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 7.2 | 7.34 | 0.14 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 3.42 | 3.42 | 0.0038 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 2 | 1.89 | -0.1 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 1.39 | 1.35 | -0.041 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 2.77 | 2.83 | 0.064 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 1.64 | 1.57 | -0.066 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.836 | 1.01 | 0.17 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.778 | 0.727 | -0.051 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 1 | 1.46 | 0.46 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 1.16 | 1.52 | 0.36 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 62.1 | 64.8 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 62.3 | 65.1 | 2.8 | 68.9 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 62.9 | 65.7 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 61.7 | 64.3 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 62 | 64.6 | 2.6 | 68.9 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 62.5 | 65.2 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 62.5 | 65.3 | 2.8 | 68.9 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 62.8 | 65.7 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 63.3 | 66.4 | 3 | 68.9 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 62.1 | 64.8 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 62.4 | 65.2 | 2.8 | 68.9 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 62.9 | 65.8 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 62 | 64.7 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 62.3 | 65.1 | 2.7 | 68.9 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 62.8 | 65.7 | 2.9 | 68.9 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 49.8 | 51.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 75.8 | 79.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 75.9 | 79.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 50.1 | 52.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 76.1 | 79.8 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 76.2 | 79.9 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 50.5 | 52.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 76.7 | 80.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 76.7 | 80.6 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 49.6 | 51.6 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 75.4 | 78.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 75.4 | 78.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 49.8 | 51.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 75.6 | 79.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 75.7 | 79.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 50.2 | 52.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 76.2 | 79.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 76.2 | 79.8 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 50.1 | 52.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 76.3 | 80.2 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 76.4 | 80.3 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 50.4 | 52.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 76.6 | 80.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 76.7 | 80.7 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 50.9 | 53.2 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 77.3 | 81.3 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 77.3 | 81.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 49.9 | 52 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 75.9 | 79.5 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 76 | 79.7 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 50.1 | 52.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 76.2 | 79.9 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 76.2 | 80.1 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 50.6 | 52.8 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 76.8 | 80.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 76.8 | 80.8 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 49.8 | 51.9 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 75.8 | 79.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 75.8 | 79.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 50.1 | 52.2 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 76.1 | 79.7 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 76.1 | 79.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 50.5 | 52.7 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 76.6 | 80.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 76.6 | 80.4 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -8.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | -1.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -9.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -7.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -5.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -4.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -9.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | -8.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | -5.6e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -7.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -1.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -2.4e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.8e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -4.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | -9.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -6.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -6.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -2.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -1.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1.1e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -2.9e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | -5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -2.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -8.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -2.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -2.7e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -2e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -4.3e-06 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | -8.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | -5.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -7.3e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -2.2e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -1.9e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -1.3e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -3.7e-07 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 2.73e-08 | mean 100 sigma 1.7e-08 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00014 | 0.00014 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0001 | 0.0001 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 104 | 103 | -0.9 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 94.1 | 93 | -1.1 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 112 | 112 | 0.5 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 112 | 111 | -1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 103 | 102 | -0.8 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 94 | 92.6 | -1.4 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 111 | 112 | 0.9 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 112 | 111 | -1.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 102 | 100 | -1.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | 93.3 | 91 | -2.3 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 110 | 110 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 111 | 109 | -1.9 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 103 | 103 | -0.4 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 94 | 93.1 | -0.9 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 113 | 112 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 112 | 111 | -0.9 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 103 | 102 | -1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 93.9 | 92.7 | -1.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 112 | 112 | -0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 112 | 111 | -1.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 103 | 100 | -2.4 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 93.6 | 91 | -2.6 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 111 | 110 | -1.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 111 | 109 | -2.3 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 103 | 102 | -0.5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | 94.1 | 92.9 | -1.2 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 110 | 112 | 1.5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 112 | 111 | -1.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 102 | 102 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | 93.7 | 92.5 | -1.2 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 110 | 112 | 1.5 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 112 | 111 | -0.9 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | 92.3 | 91 | -1.3 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 109 | 110 | 0.8 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 110 | 109 | -0.7 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 104 | 102 | -1.7 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | 94.6 | 92.7 | -1.9 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 112 | 112 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 112 | 111 | -1.8 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 104 | 102 | -1.6 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | 94.6 | 92.4 | -2.2 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 111 | 112 | 0.3 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 112 | 110 | -2.2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 102 | 100 | -2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | 93.9 | 91 | -2.9 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 111 | 110 | -1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 112 | 109 | -2.6 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 103 | 103 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 93.2 | 93.1 | -0.1 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 111 | 112 | 0.7 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 111 | 111 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 102 | 102 | -0.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 93.1 | 92.6 | -0.5 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 110 | 112 | 1.3 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 111 | 111 | -0.4 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 101 | 100 | -0.6 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 92.5 | 91 | -1.5 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 109 | 110 | 0.7 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 110 | 109 | -1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.4 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.8 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 102 | 100 | -2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.5 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.4 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.5 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.9 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 100 | -0.6 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 1.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.8 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 101 | 100 | -0.2 | 100 % | (text) | FAIL |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.31 | 5.307 | 1.6 |
| OUT | 32.04 | 55.87 | 1.74 |
| VDDH | 51.13 | 79.82 | 1.56 |
| VDDL | 1.32 | 1.866 | 1.42 |
| VSS | 44.98 | 100.4 | 2.23 |
| INB (a_167_185#) | 3.60 | 3.621 | 1 |
| Q (a_219_1458#) | 5.70 | 5.742 | 1.01 |
| QB (a_325_1555#) | 4.96 | 5.007 | 1.01 |
| d1 (a_1561_1555#) | 3.33 | 3.343 | 1 |
| d2 (a_1837_1555#) | 6.76 | 6.804 | 1.01 |
| d3 (a_2113_1555#) | 23.53 | 23.7 | 1.01 |

RC netlist at typical (information, 248 resistors): tpd 1.29 ns (C only 1.23), energy 65.7 pJ (C only 65.1).

## Output strap

Not measured: /work/wt5v/stackup/sky130_5v.xml: stackup file not found (write it with 'python -m zapshift stackup')

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sky130_5v --topology cross_coupled --corners full --mc 40`
