<!-- zapshift stamp 7f55ced224fd3223  2026-12-16T15:41:25+00:00  git f22f7b0ab39e+dirty
     inputs (sha256): record 1f715df2d26a, kit 9b7f6985b852, spec 67936866aa16, template:blocks/split_input.spice.j2 8b86b4990d3e, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 79c6af06d457, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 6d64ffd4c610, extracted 063f66ffcb71, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches.

Block 249.1 um^2 (shifter 71.2, driver 178.0), utilisation 37 %. Extraction: 43 transistor fingers -> 14 devices, matching the schematic's 14 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.33 | 1.87 | 0.54 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean 1.33 sigma 0.011 | mean 1.87 sigma 0.0108 worst 1.89 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | 1.16 | 1.63 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | 1.3 | 1.87 | 0.57 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | 1.09 | 1.48 | 0.39 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | 1.17 | 1.68 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.33 | 1.87 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | 1.48 | 2.14 | 0.66 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | 1.23 | 1.68 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | 1.31 | 1.9 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | 1.62 | 2.25 | 0.63 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | 1.8 | 2.57 | 0.77 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | 1.49 | 2.03 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | 1.56 | 2.24 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | 1.37 | 1.96 | 0.6 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | 1.55 | 2.27 | 0.72 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | 1.29 | 1.77 | 0.48 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | 1.41 | 2.07 | 0.66 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | 1.55 | 2.23 | 0.68 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | 1.75 | 2.58 | 0.83 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | 1.45 | 2 | 0.56 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | 1.57 | 2.32 | 0.75 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | 1.88 | 2.66 | 0.78 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.08 | 3.04 | 0.96 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | 1.74 | 2.39 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | 1.84 | 2.69 | 0.85 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | 1.03 | 1.39 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | 1.12 | 1.57 | 0.45 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 0.962 | 1.26 | 0.3 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | 0.995 | 1.41 | 0.41 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | 1.17 | 1.6 | 0.43 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | 1.28 | 1.81 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.09 | 1.45 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | 1.13 | 1.6 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | 1.44 | 1.95 | 0.51 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | 1.59 | 2.2 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | 1.33 | 1.76 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | 1.37 | 1.91 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | 1.15 | 1.61 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | 1.29 | 1.84 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | 1.05 | 1.45 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.16 | 1.66 | 0.5 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | 1.3 | 1.84 | 0.54 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | 1.47 | 2.11 | 0.64 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | 1.19 | 1.65 | 0.47 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | 1.3 | 1.88 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | 1.57 | 2.22 | 0.65 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | 1.75 | 2.53 | 0.78 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | 1.44 | 1.99 | 0.55 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | 1.53 | 2.22 | 0.69 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | 1.21 | 1.67 | 0.46 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.32 | 1.91 | 0.59 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | 1.14 | 1.51 | 0.37 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | 1.18 | 1.72 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | 1.38 | 1.91 | 0.53 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | 1.52 | 2.19 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | 1.29 | 1.72 | 0.44 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | 1.33 | 1.94 | 0.61 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | 1.69 | 2.3 | 0.62 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | 1.86 | 2.61 | 0.76 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | 1.56 | 2.08 | 0.52 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | 1.61 | 2.29 | 0.67 | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | 0.534 | 0.544 | 0.0098 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | 0.561 | 0.572 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | 0.516 | 0.525 | 0.009 | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | 0.516 | 0.525 | 0.009 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.607 | 0.618 | 0.012 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | 0.644 | 0.657 | 0.013 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | 0.58 | 0.591 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | 0.58 | 0.591 | 0.011 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | 0.746 | 0.761 | 0.015 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | 0.803 | 0.819 | 0.017 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | 0.705 | 0.719 | 0.014 | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | 0.705 | 0.719 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | 0.625 | 0.638 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | 0.666 | 0.679 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | 0.597 | 0.61 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | 0.597 | 0.61 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | 0.704 | 0.721 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | 0.751 | 0.769 | 0.018 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | 0.67 | 0.687 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | 0.67 | 0.687 | 0.017 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | 0.833 | 0.858 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.895 | 0.917 | 0.021 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | 0.79 | 0.815 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | 0.79 | 0.815 | 0.025 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | 0.477 | 0.485 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | 0.501 | 0.51 | 0.0092 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.46 | 0.468 | 0.0074 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | 0.46 | 0.468 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | 0.545 | 0.555 | 0.01 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | 0.578 | 0.589 | 0.011 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.52 | 0.529 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | 0.52 | 0.529 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | 0.674 | 0.688 | 0.013 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | 0.725 | 0.739 | 0.014 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | 0.637 | 0.649 | 0.012 | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | 0.637 | 0.649 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | 0.561 | 0.569 | 0.0085 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | 0.59 | 0.599 | 0.0091 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | 0.541 | 0.549 | 0.008 | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.541 | 0.549 | 0.0079 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | 0.634 | 0.644 | 0.01 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | 0.674 | 0.685 | 0.011 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | 0.606 | 0.615 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | 0.606 | 0.615 | 0.0095 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | 0.776 | 0.79 | 0.014 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | 0.836 | 0.851 | 0.015 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | 0.733 | 0.745 | 0.012 | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | 0.733 | 0.745 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | 0.551 | 0.562 | 0.011 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.594 | 0.606 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | 0.518 | 0.53 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | 0.518 | 0.53 | 0.012 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | 0.623 | 0.639 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | 0.674 | 0.69 | 0.016 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | 0.586 | 0.601 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | 0.586 | 0.601 | 0.015 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | 0.744 | 0.767 | 0.023 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | 0.804 | 0.829 | 0.025 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | 0.698 | 0.72 | 0.022 | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | 0.698 | 0.72 | 0.023 | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | 0.0468 | 1.25 | 1.2 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | 0.13 | 1.73 | 1.6 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | 0.166 | 0.928 | 0.76 | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | 0.168 | 1.56 | 1.4 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 0.0766 | 1.44 | 1.4 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | 0.0755 | 1.91 | 1.8 | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | 0.184 | 1.11 | 0.93 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | 0.12 | 1.68 | 1.6 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | 0.271 | 1.57 | 1.3 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | 0.166 | 2 | 1.8 | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | 0.346 | 1.25 | 0.9 | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | 0.115 | 1.69 | 1.6 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | 0.0035 | 1.65 | 1.6 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | 0.282 | 2.33 | 2 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | 0.187 | 1.19 | 1 | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | 0.28 | 2.07 | 1.8 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | 0.0502 | 1.84 | 1.8 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | 0.195 | 2.5 | 2.3 | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | 0.226 | 1.38 | 1.2 | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | 0.196 | 2.17 | 2 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | 0.286 | 1.94 | 1.7 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 0.102 | 2.53 | 2.4 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | 0.425 | 1.51 | 1.1 | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | 0.108 | 2.11 | 2 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | 0.14 | 0.891 | 0.75 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | 0.0206 | 1.23 | 1.2 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 0.223 | 0.652 | 0.43 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | 0.0065 | 1.09 | 1.1 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | 0.162 | 1.07 | 0.9 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | 0.0575 | 1.41 | 1.4 | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 0.236 | 0.818 | 0.58 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | 0.027 | 1.22 | 1.2 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | 0.331 | 1.2 | 0.87 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | 0.265 | 1.53 | 1.3 | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | 0.379 | 0.956 | 0.58 | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | 0.221 | 1.27 | 1 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | 0.101 | 1.32 | 1.2 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | 0.264 | 1.75 | 1.5 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | 0.011 | 1.02 | 1 | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 0.271 | 1.54 | 1.3 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | 0.0865 | 1.51 | 1.4 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | 0.226 | 1.93 | 1.7 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | 0.0151 | 1.2 | 1.2 | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | 0.227 | 1.65 | 1.4 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | 0.0699 | 1.65 | 1.6 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | 0.0295 | 2.04 | 2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | 0.144 | 1.35 | 1.2 | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | 0.021 | 1.66 | 1.6 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | 0.214 | 1.16 | 0.95 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 0.0177 | 1.69 | 1.7 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | 0.346 | 0.812 | 0.47 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | 0.038 | 1.54 | 1.5 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | 0.262 | 1.35 | 1.1 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | 0.0917 | 1.87 | 1.8 | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | 0.38 | 0.991 | 0.61 | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | 0.0207 | 1.68 | 1.7 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | 0.499 | 1.45 | 0.95 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | 0.384 | 1.92 | 1.5 | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | 0.58 | 1.11 | 0.53 | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | 0.292 | 1.67 | 1.4 | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean 0.0905 sigma 0.0596 | mean 1.44 sigma 0.0818 worst 1.6 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0381 | 0.0415 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | 0.0333 | 0.0367 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | 0.052 | 0.0564 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | 0.0442 | 0.0486 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | 0.00599 | 0.0104 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00485 | 0.00923 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | 0.00762 | 0.0121 | 0.0045 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | 0.00537 | 0.00982 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | 0.379 | 0.382 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | 0.332 | 0.335 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.437 | 0.44 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | 0.4 | 0.405 | 0.0045 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | 0.114 | 0.118 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | 0.1 | 0.104 | 0.0034 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | 0.132 | 0.136 | 0.0033 | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.114 | 0.118 | 0.0043 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | 0.0298 | 0.0343 | 0.0045 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0255 | 0.0299 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | 0.0364 | 0.0408 | 0.0044 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | 0.03 | 0.0344 | 0.0044 | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | 25.9 | 26.8 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26 | 26.9 | 0.93 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | 26.1 | 27.1 | 1 | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | 25.7 | 26.6 | 0.9 | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | 25.7 | 26.6 | 0.92 | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 25.9 | 26.9 | 0.98 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.2 | 27.2 | 0.94 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.3 | 27.2 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | 26.5 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 25.9 | 26.8 | 0.89 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | 25.9 | 26.8 | 0.91 | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | 26.1 | 27.1 | 0.97 | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26 | 26.9 | 0.94 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | 26 | 27 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | 20.8 | 21.4 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | 31.7 | 32.9 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | 31.8 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | 31.8 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | 31.8 | 33 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | 20.5 | 21.2 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | 31.5 | 32.7 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | 31.5 | 32.7 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | 20.6 | 21.3 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | 31.5 | 32.7 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | 31.5 | 32.7 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 20.7 | 21.5 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | 31.7 | 33 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | 31.7 | 33 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.1 | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | 21.2 | 22 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | 32.3 | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | 32.3 | 33.7 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | 20.7 | 21.4 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | 31.7 | 32.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 31.7 | 32.9 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | 31.7 | 32.9 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | 31.7 | 32.9 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | 20.9 | 21.7 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | 31.9 | 33.2 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | 31.8 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | 20.8 | 21.5 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | 31.9 | 33.1 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | 32 | 33.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | 32.1 | 33.4 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | 100 | 100 | -1.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | 100 | 100 | 3.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -3.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H0.9 | 100 | 100 | -1.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1.1 | 100 | 100 | -2.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1 | 100 | 100 | -4.2e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H0.9 | 100 | 100 | -5.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | tt_125C_L0.8_H1.1 | 100 | 100 | -3.6e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1 | 100 | 100 | -4.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H0.9 | 100 | 100 | -3.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_27C_L0.8_H1.1 | 100 | 100 | -2.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1 | 100 | 100 | -7.9e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -1.1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | 100 | 100 | -6.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | 100 | 100 | 5.2e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | 100 | 100 | 4.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | 1.1e-07 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | 100 | 100 | -1.5e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | 100 | 100 | -3.2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | 7.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | 100 | 100 | -1.5e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | 100 | 100 | -2.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | 100 | 100 | -5.5e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | 100 | 100 | 5.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | 100 | 100 | 6.6e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | 100 | 100 | -1e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | 100 | 100 | -1.6e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | 100 | 100 | -3.3e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | 100 | 100 | -4.7e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | 100 | 100 | -2.8e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | 100 | 100 | 9.4e-11 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | 100 | 100 | -1.9e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | 100 | 100 | -2e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | 100 | 100 | -1.4e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | 100 | 100 | -4.8e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | 100 | 100 | -6.4e-10 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | 100 | 100 | -4.1e-10 | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean 100 sigma 1.06e-08 | mean 100 sigma 6.24e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00017 | 0.00017 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | 0.0002 | 0.0002 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | 106 | 103 | -3.4 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H0.9 | 96.3 | 93.5 | -2.8 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 | 116 | 112 | -4.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L0.9_H1.1 | 114 | 112 | -2.4 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1_H1 | 107 | 103 | -3.5 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H0.9 | 96.6 | 93.8 | -2.8 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 | 116 | 112 | -4.3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L0.9_H1.1 | 115 | 112 | -2.6 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1_H1 | 107 | 102 | -4.6 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H0.9 | 96.6 | 92.6 | -4 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 | 117 | 111 | -5.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L0.9_H1.1 | 115 | 111 | -3.8 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1_H1 | 107 | 104 | -3.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H0.9 | 97.2 | 94.7 | -2.5 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 | 117 | 113 | -4 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L0.9_H1.1 | 115 | 113 | -2.5 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1_H1 | 108 | 104 | -3.5 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H0.9 | 97.4 | 94.6 | -2.8 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 | 118 | 113 | -4.3 | 100 % | (text) | FAIL |
| vstress | ss_27C_L0.9_H1.1 | 116 | 113 | -2.8 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1_H1 | 108 | 103 | -4.5 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H0.9 | 97.3 | 93.4 | -3.9 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 | 118 | 112 | -5.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L0.9_H1.1 | 115 | 112 | -3.8 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1_H1 | 105 | 101 | -4.3 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H0.9 | 95.6 | 92 | -3.6 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 | 115 | 110 | -5 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L0.9_H1.1 | 114 | 111 | -2.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1_H1 | 106 | 102 | -4.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H0.9 | 96 | 92.6 | -3.4 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 | 116 | 111 | -5 | 100 % | (text) | FAIL |
| vstress | ff_27C_L0.9_H1.1 | 114 | 111 | -3.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1_H1 | 106 | 101 | -5.1 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H0.9 | 96.1 | 91.6 | -4.5 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 | 116 | 110 | -5.8 | 100 % | (text) | FAIL |
| vstress | ff_125C_L0.9_H1.1 | 114 | 110 | -4.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1_H1 | 106 | 103 | -3.5 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H0.9 | 96.5 | 93.6 | -2.9 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 | 116 | 112 | -4.2 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L0.9_H1.1 | 114 | 112 | -3 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1_H1 | 107 | 103 | -3.7 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H0.9 | 96.9 | 93.8 | -3.1 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 | 117 | 112 | -4.4 | 100 % | (text) | FAIL |
| vstress | sf_27C_L0.9_H1.1 | 115 | 112 | -3 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1_H1 | 107 | 102 | -4.9 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H0.9 | 97 | 92.7 | -4.3 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 | 117 | 112 | -5.5 | 100 % | (text) | FAIL |
| vstress | sf_125C_L0.9_H1.1 | 115 | 111 | -4.2 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1_H1 | 106 | 102 | -3.6 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H0.9 | 96 | 93.1 | -2.9 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 | 116 | 111 | -4.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L0.9_H1.1 | 114 | 112 | -2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1_H1 | 106 | 103 | -3.6 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H0.9 | 96.3 | 93.5 | -2.8 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 | 116 | 112 | -4.5 | 100 % | (text) | FAIL |
| vstress | fs_27C_L0.9_H1.1 | 114 | 112 | -2.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1_H1 | 106 | 102 | -4.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H0.9 | 96.2 | 92.3 | -3.9 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 | 116 | 111 | -5.2 | 100 % | (text) | FAIL |
| vstress | fs_125C_L0.9_H1.1 | 114 | 111 | -3.6 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | -0.1 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 100 | -0.6 | 100 % | (text) | PASS |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.2 | 100 % | (text) | FAIL |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.8 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 101 | 0.9 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 100 | -0.6 | 100 % | (text) | FAIL |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.3 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.1 | 100 % | (text) | FAIL |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 101 | 0.3 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 101 | 100 | -1.2 | 100 % | (text) | FAIL |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | -0.3 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.4 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.4 | 100 % | (text) | FAIL |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.7 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | -0.4 | 100 % | (text) | FAIL |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | 0.2 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 101 | 0.6 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 101 | 101 | -0.1 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | PASS |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | 100 | 100 | 0 | 100 % | (text) | FAIL |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | 100 | 101 | 0.5 | 100 % | (text) | FAIL |

## Parasitic capacitance per net (fF)

Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps again to ground on nets with a resistor network, so its totals come out larger.

| net | C only | RC mode | RC / C |
|---|---|---|---|
| IN | 6.12 | 10.93 | 1.79 |
| OUT | 9.66 | 17.13 | 1.77 |
| VDDH | 14.78 | 29.55 | 2 |
| VDDL | 0.45 | 0.6835 | 1.51 |
| VSS | 10.88 | 38.29 | 3.52 |
| A1 (a_124_1318#) | 2.17 | 2.166 | 1 |
| A2 (a_540_1398#) | 2.26 | 2.255 | 1 |
| INB (a_286_306#) | 5.96 | 5.967 | 1 |
| Q (a_192_1216#) | 3.97 | 3.993 | 1.01 |
| QB (a_391_1296#) | 5.96 | 5.997 | 1.01 |
| d1 (a_1634_1018#) | 4.02 | 4.034 | 1 |
| d2 (a_1900_1098#) | 13.36 | 13.39 | 1 |

RC netlist at typical (information, 119 resistors): tpd 1.88 ns (C only 1.87), energy 27 pJ (C only 26.9).

## Output strap

Drawn on Metal1, 14.54 um wide (hand analysis: 5.28 um), 0.94 um between its ends. Extracted by Magic: **7.1 mOhm**; predicted from the stackup XML (Rs 110.0 mOhm/sq x 0.06 sq): 7.1 mOhm (-0 %).

![schematic versus extracted](pex.png)

Re-run: `python -m zapshift pex --kit sg13g2 --topology split_input --corners full --mc 40`
