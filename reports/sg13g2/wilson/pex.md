<!-- zapshift stamp 69b2347b6c66f808  2026-12-16T15:37:49+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): record 276082ef4d27, kit 9b7f6985b852, spec 67936866aa16, template:blocks/wilson.spice.j2 e8d061cf0f2a, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds e75e69a14af3, extracted 6fbf92e128c7, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: wilson on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 306.3 um^2 (shifter 97.3, driver 209.0), utilisation 37 %. Extraction: 48 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.51 | 2.08 | 0.57 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.51 sigma 0.00831 | mean 2.08 sigma 0.0199 worst 2.13 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.33 | 1.9 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.55 | 2.34 | 0.79 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.19 | 1.63 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.5 | 2.03 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.51 | 2.08 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.76 | 2.52 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.34 | 1.79 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.69 | 2.3 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.77 | 2.32 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 2.04 | 2.74 | 0.7 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.58 | 2.05 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.94 | 2.63 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.56 | 2.37 | 0.81 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.85 | 3.02 | 1.2 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.39 | 2 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.8 | 2.48 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.76 | 2.56 | 0.8 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 2.09 | 3.17 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.56 | 2.18 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 2.03 | 2.81 | 0.77 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 2.05 | 2.8 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.39 | 3.34 | 0.95 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.83 | 2.43 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 2.31 | 3.17 | 0.86 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.15 | 1.56 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.32 | 1.87 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.03 | 1.36 | 0.32 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 1.26 | 1.68 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.3 | 1.72 | 0.42 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.5 | 2.04 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.17 | 1.5 | 0.33 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.43 | 1.91 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.54 | 1.99 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.75 | 2.29 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.39 | 1.78 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.65 | 2.21 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.32 | 1.8 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.56 | 2.18 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.17 | 1.55 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.52 | 2.08 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.49 | 1.97 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.76 | 2.36 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.32 | 1.72 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.72 | 2.36 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.75 | 2.29 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 2.03 | 2.71 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.56 | 2.02 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.96 | 2.68 | 0.72 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.35 | 2.03 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.58 | 2.54 | 0.96 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.21 | 1.72 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.5 | 2.02 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.53 | 2.21 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.77 | 2.71 | 0.94 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.36 | 1.89 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.69 | 2.29 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.79 | 2.45 | 0.66 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 2.06 | 2.9 | 0.85 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.61 | 2.14 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.95 | 2.62 | 0.68 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.52 | 0.537 | 0.018 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.547 | 0.567 | 0.02 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.501 | 0.517 | 0.016 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.501 | 0.517 | 0.016 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.591 | 0.611 | 0.02 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.627 | 0.65 | 0.023 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.564 | 0.583 | 0.019 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.564 | 0.583 | 0.019 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.725 | 0.751 | 0.025 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.78 | 0.808 | 0.028 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.685 | 0.708 | 0.023 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.685 | 0.708 | 0.023 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.597 | 0.619 | 0.023 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.632 | 0.65 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.578 | 0.599 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.578 | 0.599 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.673 | 0.699 | 0.026 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.711 | 0.74 | 0.028 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.646 | 0.67 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.646 | 0.67 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.817 | 0.849 | 0.032 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.875 | 0.909 | 0.034 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.776 | 0.806 | 0.03 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.776 | 0.806 | 0.03 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.463 | 0.477 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.488 | 0.504 | 0.016 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.445 | 0.458 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.445 | 0.458 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.528 | 0.545 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.562 | 0.581 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.504 | 0.519 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.503 | 0.519 | 0.015 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.654 | 0.675 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.704 | 0.727 | 0.024 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.617 | 0.636 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.617 | 0.636 | 0.019 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.534 | 0.549 | 0.015 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.562 | 0.58 | 0.017 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.513 | 0.527 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.513 | 0.527 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.604 | 0.622 | 0.018 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.643 | 0.664 | 0.02 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.576 | 0.593 | 0.016 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.576 | 0.593 | 0.016 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.74 | 0.763 | 0.023 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.797 | 0.822 | 0.025 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.698 | 0.719 | 0.021 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.698 | 0.719 | 0.02 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.519 | 0.533 | 0.014 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.562 | 0.564 | 0.002 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.495 | 0.513 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.495 | 0.513 | 0.019 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.583 | 0.606 | 0.023 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.632 | 0.643 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.558 | 0.579 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.558 | 0.579 | 0.021 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.716 | 0.745 | 0.028 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.768 | 0.799 | 0.031 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.678 | 0.705 | 0.026 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.678 | 0.705 | 0.026 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.559 | 0.841 | 0.28 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.426 | 1.39 | 0.97 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.634 | 0.5 | -0.13 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 2.16 | 1.95 | -0.21 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.835 | 0.532 | -0.3 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.824 | 0.876 | 0.052 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.848 | 0.289 | -0.56 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 2.58 | 2.5 | -0.073 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 1.26 | 0.0518 | -1.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 1.37 | 0.17 | -1.2 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 1.19 | 0.0615 | -1.1 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 2.98 | 2.98 | -0.007 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.316 | 1.6 | 1.3 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.006 | 2.58 | 2.6 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.5 | 1.01 | 0.51 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 2.55 | 2.34 | -0.21 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.686 | 1.13 | 0.45 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.597 | 1.71 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.763 | 0.726 | -0.037 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 3.08 | 3.09 | 0.01 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 1.23 | 0.437 | -0.8 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 1.35 | 0.616 | -0.74 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 1.18 | 0.247 | -0.94 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 3.55 | 3.67 | 0.12 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.669 | 0.389 | -0.28 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.612 | 0.726 | 0.11 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.699 | 0.174 | -0.53 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 1.81 | 1.58 | -0.24 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.883 | 0.177 | -0.71 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.897 | 0.405 | -0.49 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.874 | 0.0171 | -0.86 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 2.14 | 1.98 | -0.15 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 1.22 | 0.167 | -1.1 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 1.32 | 0.0755 | -1.2 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 1.16 | 0.247 | -0.91 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 2.49 | 2.37 | -0.12 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.82 | 0.348 | -0.47 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.889 | 0.515 | -0.37 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.807 | 0.181 | -0.63 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.49 | 2.56 | 0.066 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 1.1 | 0.0319 | -1.1 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 1.28 | 0.0091 | -1.3 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 1.02 | 0.0395 | -0.98 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 2.94 | 3.19 | 0.25 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 1.49 | 0.414 | -1.1 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 1.76 | 0.584 | -1.2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 1.35 | 0.381 | -0.97 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 3.33 | 3.64 | 0.32 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.273 | 1.39 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.0671 | 2.35 | 2.3 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.446 | 0.858 | 0.41 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 1.89 | 1.43 | -0.46 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.559 | 1.07 | 0.51 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.362 | 1.78 | 1.4 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.662 | 0.649 | -0.013 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 2.29 | 1.94 | -0.35 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 1.01 | 0.538 | -0.47 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.989 | 0.928 | -0.061 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 1.02 | 0.28 | -0.74 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 2.71 | 2.43 | -0.28 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.819 sigma 0.0723 | mean 0.566 sigma 0.132 worst 0.811 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.653 | 1.23 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.641 | 1.22 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.675 | 1.25 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.644 | 1.22 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.492 | 1.07 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.501 | 1.08 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.484 | 1.07 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.479 | 1.06 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 1.67 | 2.23 | 0.56 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 1.51 | 2.08 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 1.88 | 2.44 | 0.56 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 1.74 | 2.3 | 0.56 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.588 | 1.16 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.562 | 1.13 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.638 | 1.21 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.616 | 1.18 | 0.57 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.878 | 1.46 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.859 | 1.44 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.901 | 1.48 | 0.58 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.845 | 1.42 | 0.58 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 26.6 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.7 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.8 | 28.1 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 26.3 | 27.7 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 26.4 | 27.7 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.5 | 27.8 | 1.3 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.9 | 28.3 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 27 | 28.4 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 27.1 | 28.5 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.6 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 26.7 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.8 | 28.2 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.6 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26.7 | 28 | 1.4 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.8 | 28.2 | 1.4 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 21.4 | 22.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 32.5 | 34.2 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 32.6 | 34.4 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 21.4 | 22.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 32.5 | 34.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 32.6 | 34.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21.5 | 22.6 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 32.7 | 34.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32.7 | 34.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 21.1 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 32.2 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 32.3 | 34.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 21.2 | 22.2 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 32.3 | 33.9 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 32.4 | 34.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21.3 | 22.3 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 32.4 | 34.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 32.5 | 34.2 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21.6 | 22.7 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.8 | 34.6 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.9 | 34.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21.6 | 22.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.9 | 34.7 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.9 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.8 | 22.9 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 33 | 34.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 33.1 | 34.9 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 21.4 | 22.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 32.4 | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 32.6 | 34.4 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 21.4 | 22.5 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 32.5 | 34.2 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 32.6 | 34.5 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 21.5 | 22.6 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 32.7 | 34.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 32.8 | 34.6 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21.3 | 22.4 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 32.5 | 34.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 32.6 | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 21.4 | 22.4 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 32.6 | 34.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 32.6 | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21.5 | 22.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32.7 | 34.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.8 | 34.5 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -1.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -5.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -3.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -2.9e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -7.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -6.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -2.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -2.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -5.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -6.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -4.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 5.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | -1.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -3.7e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | 1.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -1.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -2.9e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | -1.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -1.8e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | -3.1e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -9.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -3.9e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -2.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -1.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -2.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -1.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -6.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -4.7e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -9.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -6.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 5.23e-09 | mean 100 sigma 9.23e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00017 | 1e-05 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 106 | 106 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 96.6 | 96.3 | -0.3 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 115 | 115 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 115 | 115 | -0.3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 105 | 105 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 95.4 | 95.3 | -0.1 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 114 | 114 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 114 | 114 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 102 | 103 | 0.5 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | 93 | 93.3 | 0.3 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 112 | 112 | 0.6 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 111 | 112 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 107 | 107 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 97.8 | 97.6 | -0.2 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 116 | 117 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 116 | 116 | -0.4 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 106 | 106 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 96.6 | 96.4 | -0.2 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 115 | 116 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 115 | 115 | -0.2 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 104 | 104 | 0.5 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 94.1 | 94.3 | 0.2 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 113 | 114 | 0.7 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 112 | 113 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 105 | 105 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | 95.2 | 95.2 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 114 | 114 | 0.3 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 114 | 113 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 104 | 104 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | 94.1 | 94.2 | 0.1 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 113 | 113 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 112 | 112 | -0.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 101 | 102 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | 92 | 92.2 | 0.2 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 111 | 111 | 0.5 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 110 | 110 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 107 | 106 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | 97.3 | 97 | -0.3 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 116 | 116 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 116 | 115 | -0.4 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 106 | 106 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | 96.1 | 95.9 | -0.2 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 115 | 115 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 114 | 114 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 103 | 104 | 0.4 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | 93.7 | 93.9 | 0.2 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 112 | 113 | 0.6 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 112 | 112 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 105 | 105 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 95.8 | 95.7 | -0.1 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 114 | 115 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 114 | 114 | -0.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 104 | 104 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 94.6 | 94.7 | 0.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 113 | 114 | 0.6 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 113 | 113 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 102 | 102 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 92.4 | 92.7 | 0.3 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 111 | 112 | 0.6 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 111 | 111 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 100 | -1.1 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.4 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 111 | 11 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 101 | -0.3 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 109 | 8.9 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 101 | 0 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.9 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 111 | 101 | -10 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 3.19 | 4.862 | 1.52 |
| OUT | 9.93 | 17.53 | 1.77 |
| VDDH | 15.29 | 30.56 | 2 |
| VDDL | 0.44 | 0.6517 | 1.49 |
| VSS | 14.19 | 39.14 | 2.76 |
| INB (a_312_306#) | 4.57 | 4.59 | 1 |
| X (a_1000_1434#) | 2.52 | 2.544 | 1.01 |
| Y (a_124_1052#) | 5.62 | 5.632 | 1 |
| Z (a_1118_1332#) | 7.92 | 7.974 | 1.01 |
| ZB (a_546_1132#) | 4.41 | 4.421 | 1 |
| d1 (a_1906_1334#) | 4.46 | 4.476 | 1 |
| d2 (a_2172_1334#) | 4.82 | 4.845 | 1 |
| d3 (a_2594_1254#) | 13.02 | 13.06 | 1 |

RC netlist at typical (information, 133 resistors): tpd 2.09 ns (C only 2.08), energy 28.1 pJ (C only 28).

## Output strap

Drawn on Metal1, 12.97 um wide (hand analysis: 5.28 um), 1.29 um between its ends. Extracted by Magic: **11.0 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.10 sq): 11.0 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology wilson --corners full --mc 40`
