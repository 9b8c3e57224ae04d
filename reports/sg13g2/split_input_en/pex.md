<!-- zapshift stamp 5399e1131335aae0  2026-12-16T22:26:10+00:00  git 9fbcd92674f8+dirty
     inputs (sha256): record e6b2cc9f2155, kit 9b7f6985b852, spec 67936866aa16, template:blocks/split_input_en.spice.j2 78b684f7f9b2, template:benches/common.j2 13cec1ca8aea, template:benches/crosstalk.cir.j2 e95db386aab5, template:benches/enable.cir.j2 96c2b4d02aae, template:benches/enable_off.cir.j2 7acedac77d01, template:benches/liberty.cir.j2 39439c665260, template:benches/startup.cir.j2 0940a20c5b98, template:benches/static.cir.j2 dfd2e477d187, template:benches/static_en.cir.j2 f4fe54841607, template:benches/transient.cir.j2 08e28d1f09d4, gds 3635cff4ec71, extracted e490f3946938, template:magic/pex.tcl.j2 da0915943f39
     tools: ngspice ngspice-45 : Circuit level simulation program; magic 8.3.629
     status: PASS
     scope: full corners, 40-run Monte Carlo, extracted (C only) -->

# Post-extraction check: split_input_en on sg13g2

**Verdict: PASS** on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only (coupling kept); the schematic column is the sizing record's netlist through the same benches (ci corners, no Monte Carlo; blank at the other corners).

Block 325.9 um^2 (shifter 108.8, driver 217.1), utilisation 32 %. Extraction: 36 transistor fingers -> 18 devices, matching the schematic's 18 in model, W, L and nets.

## Every row, every corner

| row | corner | schematic | extracted | delta | limit | brief | verdict |
|---|---|---|---|---|---|---|---|
| tpd_typ | tt_27C_L1_H1 | 1.5 | 2.08 | 0.58 | 3 ns | 3.0 | PASS |
| tpd_typ MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 2.07 sigma 0.0223 worst 2.12 | | 3 ns | 3.0 | yield 100 % PASS |
| tpd_worst | tt_-40C_L1_H1 | n/a | 1.88 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H0.9 | n/a | 2.28 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L1.1_H1.1 | n/a | 1.64 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_-40C_L0.9_H1.1 | n/a | 2.29 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1_H1 | 1.5 | 2.08 | 0.58 | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H0.9 | n/a | 2.49 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L1.1_H1.1 | n/a | 1.82 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_27C_L0.9_H1.1 | n/a | 2.49 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1_H1 | n/a | 2.41 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H0.9 | n/a | 2.83 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L1.1_H1.1 | n/a | 2.13 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | tt_125C_L0.9_H1.1 | n/a | 2.8 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1_H1 | n/a | 2.29 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H0.9 | n/a | 2.87 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L1.1_H1.1 | n/a | 1.98 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_-40C_L0.9_H1.1 | n/a | 2.95 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1_H1 | n/a | 2.52 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H0.9 | n/a | 3.1 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L1.1_H1.1 | n/a | 2.19 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_27C_L0.9_H1.1 | n/a | 3.17 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1_H1 | n/a | 2.89 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H0.9 | 2.4 | 3.46 | 1.1 | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L1.1_H1.1 | n/a | 2.54 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ss_125C_L0.9_H1.1 | n/a | 3.5 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1_H1 | n/a | 1.58 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H0.9 | n/a | 1.86 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L1.1_H1.1 | 1.04 | 1.4 | 0.36 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_-40C_L0.9_H1.1 | n/a | 1.84 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1_H1 | n/a | 1.75 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H0.9 | n/a | 2.05 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L1.1_H1.1 | 1.16 | 1.56 | 0.4 | 6 ns | 6.0 | PASS |
| tpd_worst | ff_27C_L0.9_H1.1 | n/a | 2.01 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1_H1 | n/a | 2.06 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H0.9 | n/a | 2.37 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L1.1_H1.1 | n/a | 1.84 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | ff_125C_L0.9_H1.1 | n/a | 2.31 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1_H1 | n/a | 1.89 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H0.9 | n/a | 2.34 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L1.1_H1.1 | n/a | 1.63 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_-40C_L0.9_H1.1 | 1.6 | 2.43 | 0.83 | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1_H1 | n/a | 2.08 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H0.9 | n/a | 2.54 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L1.1_H1.1 | n/a | 1.8 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_27C_L0.9_H1.1 | n/a | 2.62 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1_H1 | n/a | 2.41 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H0.9 | n/a | 2.87 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L1.1_H1.1 | n/a | 2.11 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | sf_125C_L0.9_H1.1 | n/a | 2.93 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1_H1 | n/a | 1.9 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H0.9 | 1.59 | 2.26 | 0.67 | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L1.1_H1.1 | n/a | 1.68 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_-40C_L0.9_H1.1 | n/a | 2.23 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1_H1 | n/a | 2.1 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H0.9 | n/a | 2.48 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L1.1_H1.1 | n/a | 1.86 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_27C_L0.9_H1.1 | n/a | 2.43 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1_H1 | n/a | 2.44 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H0.9 | n/a | 2.83 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L1.1_H1.1 | n/a | 2.18 | n/a | 6 ns | 6.0 | PASS |
| tpd_worst | fs_125C_L0.9_H1.1 | n/a | 2.75 | n/a | 6 ns | 6.0 | PASS |
| trf | tt_-40C_L1_H1 | n/a | 0.504 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H0.9 | n/a | 0.531 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L1.1_H1.1 | n/a | 0.486 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_-40C_L0.9_H1.1 | n/a | 0.486 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1_H1 | 0.563 | 0.571 | 0.0075 | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H0.9 | n/a | 0.606 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L1.1_H1.1 | n/a | 0.545 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_27C_L0.9_H1.1 | n/a | 0.545 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1_H1 | n/a | 0.7 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H0.9 | n/a | 0.753 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L1.1_H1.1 | n/a | 0.661 | n/a | 1 ns | 1.0 | PASS |
| trf | tt_125C_L0.9_H1.1 | n/a | 0.661 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1_H1 | n/a | 0.599 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H0.9 | n/a | 0.639 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L1.1_H1.1 | n/a | 0.571 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_-40C_L0.9_H1.1 | n/a | 0.571 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1_H1 | n/a | 0.674 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H0.9 | n/a | 0.72 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L1.1_H1.1 | n/a | 0.641 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_27C_L0.9_H1.1 | n/a | 0.641 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1_H1 | n/a | 0.795 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H0.9 | 0.832 | 0.851 | 0.019 | 1 ns | 1.0 | PASS |
| trf | ss_125C_L1.1_H1.1 | n/a | 0.754 | n/a | 1 ns | 1.0 | PASS |
| trf | ss_125C_L0.9_H1.1 | n/a | 0.754 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1_H1 | n/a | 0.45 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H0.9 | n/a | 0.473 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L1.1_H1.1 | 0.429 | 0.434 | 0.0046 | 1 ns | 1.0 | PASS |
| trf | ff_-40C_L0.9_H1.1 | n/a | 0.434 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1_H1 | n/a | 0.512 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H0.9 | n/a | 0.544 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_27C_L1.1_H1.1 | 0.483 | 0.489 | 0.0054 | 1 ns | 1.0 | PASS |
| trf | ff_27C_L0.9_H1.1 | n/a | 0.489 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1_H1 | n/a | 0.632 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H0.9 | n/a | 0.68 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L1.1_H1.1 | n/a | 0.597 | n/a | 1 ns | 1.0 | PASS |
| trf | ff_125C_L0.9_H1.1 | n/a | 0.597 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1_H1 | n/a | 0.53 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H0.9 | n/a | 0.558 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L1.1_H1.1 | n/a | 0.511 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_-40C_L0.9_H1.1 | 0.506 | 0.511 | 0.0047 | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1_H1 | n/a | 0.597 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H0.9 | n/a | 0.635 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L1.1_H1.1 | n/a | 0.57 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_27C_L0.9_H1.1 | n/a | 0.57 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1_H1 | n/a | 0.729 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H0.9 | n/a | 0.785 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L1.1_H1.1 | n/a | 0.688 | n/a | 1 ns | 1.0 | PASS |
| trf | sf_125C_L0.9_H1.1 | n/a | 0.688 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1_H1 | n/a | 0.526 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H0.9 | 0.561 | 0.569 | 0.0082 | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L1.1_H1.1 | n/a | 0.495 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_-40C_L0.9_H1.1 | n/a | 0.495 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1_H1 | n/a | 0.595 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H0.9 | n/a | 0.645 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L1.1_H1.1 | n/a | 0.559 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_27C_L0.9_H1.1 | n/a | 0.558 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1_H1 | n/a | 0.708 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H0.9 | n/a | 0.767 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L1.1_H1.1 | n/a | 0.663 | n/a | 1 ns | 1.0 | PASS |
| trf | fs_125C_L0.9_H1.1 | n/a | 0.663 | n/a | 1 ns | 1.0 | PASS |
| duty | tt_-40C_L1_H1 | n/a | 1.26 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H0.9 | n/a | 1.62 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L1.1_H1.1 | n/a | 1.07 | n/a | 5 % | 5.0 | PASS |
| duty | tt_-40C_L0.9_H1.1 | n/a | 2.26 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1_H1 | 1.54 | 1.35 | -0.19 | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H0.9 | n/a | 1.7 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L1.1_H1.1 | n/a | 1.17 | n/a | 5 % | 5.0 | PASS |
| duty | tt_27C_L0.9_H1.1 | n/a | 2.44 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1_H1 | n/a | 1.7 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H0.9 | n/a | 2.08 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L1.1_H1.1 | n/a | 1.48 | n/a | 5 % | 5.0 | PASS |
| duty | tt_125C_L0.9_H1.1 | n/a | 2.96 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1_H1 | n/a | 1.41 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H0.9 | n/a | 1.91 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L1.1_H1.1 | n/a | 1.2 | n/a | 5 % | 5.0 | PASS |
| duty | ss_-40C_L0.9_H1.1 | n/a | 2.93 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1_H1 | n/a | 1.52 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H0.9 | n/a | 2.01 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L1.1_H1.1 | n/a | 1.32 | n/a | 5 % | 5.0 | PASS |
| duty | ss_27C_L0.9_H1.1 | n/a | 3.17 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L1_H1 | n/a | 1.93 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H0.9 | 2.69 | 2.46 | -0.23 | 5 % | 5.0 | PASS |
| duty | ss_125C_L1.1_H1.1 | n/a | 1.68 | n/a | 5 % | 5.0 | PASS |
| duty | ss_125C_L0.9_H1.1 | n/a | 3.76 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1_H1 | n/a | 1.2 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H0.9 | n/a | 1.46 | n/a | 5 % | 5.0 | PASS |
| duty | ff_-40C_L1.1_H1.1 | 1.04 | 1.04 | 0.0084 | 5 % | 5.0 | PASS |
| duty | ff_-40C_L0.9_H1.1 | n/a | 1.89 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1_H1 | n/a | 1.29 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H0.9 | n/a | 1.55 | n/a | 5 % | 5.0 | PASS |
| duty | ff_27C_L1.1_H1.1 | 1.2 | 1.14 | -0.057 | 5 % | 5.0 | PASS |
| duty | ff_27C_L0.9_H1.1 | n/a | 2.06 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1_H1 | n/a | 1.6 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H0.9 | n/a | 1.9 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L1.1_H1.1 | n/a | 1.42 | n/a | 5 % | 5.0 | PASS |
| duty | ff_125C_L0.9_H1.1 | n/a | 2.52 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1_H1 | n/a | 1.48 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H0.9 | n/a | 2.1 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L1.1_H1.1 | n/a | 1.17 | n/a | 5 % | 5.0 | PASS |
| duty | sf_-40C_L0.9_H1.1 | 2.31 | 3.04 | 0.73 | 5 % | 5.0 | PASS |
| duty | sf_27C_L1_H1 | n/a | 1.58 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H0.9 | n/a | 2.19 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L1.1_H1.1 | n/a | 1.28 | n/a | 5 % | 5.0 | PASS |
| duty | sf_27C_L0.9_H1.1 | n/a | 3.28 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1_H1 | n/a | 1.92 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H0.9 | n/a | 2.54 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L1.1_H1.1 | n/a | 1.59 | n/a | 5 % | 5.0 | PASS |
| duty | sf_125C_L0.9_H1.1 | n/a | 3.78 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1_H1 | n/a | 1.11 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H0.9 | 1.61 | 1.25 | -0.36 | 5 % | 5.0 | PASS |
| duty | fs_-40C_L1.1_H1.1 | n/a | 1.04 | n/a | 5 % | 5.0 | PASS |
| duty | fs_-40C_L0.9_H1.1 | n/a | 1.72 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1_H1 | n/a | 1.21 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H0.9 | n/a | 1.34 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L1.1_H1.1 | n/a | 1.13 | n/a | 5 % | 5.0 | PASS |
| duty | fs_27C_L0.9_H1.1 | n/a | 1.89 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1_H1 | n/a | 1.57 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H0.9 | n/a | 1.76 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L1.1_H1.1 | n/a | 1.45 | n/a | 5 % | 5.0 | PASS |
| duty | fs_125C_L0.9_H1.1 | n/a | 2.43 | n/a | 5 % | 5.0 | PASS |
| duty MC 40 runs | tt_27C_L1_H1 | mean n/a sigma n/a | mean 1.31 sigma 0.146 worst 1.6 | | 5 % | 5.0 | yield 100 % PASS |
| istatic | tt_27C_L1_H1 | 0.0629 | 0.0667 | 0.0039 | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H0.9 | n/a | 0.0516 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L1.1_H1.1 | n/a | 0.0925 | n/a | 10 nA | 10.0 | PASS |
| istatic | tt_27C_L0.9_H1.1 | n/a | 0.0741 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1_H1 | n/a | 0.0101 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H0.9 | 0.00451 | 0.00849 | 0.004 | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L1.1_H1.1 | n/a | 0.0129 | n/a | 10 nA | 10.0 | PASS |
| istatic | ss_27C_L0.9_H1.1 | n/a | 0.00912 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1_H1 | n/a | 0.611 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H0.9 | n/a | 0.475 | n/a | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L1.1_H1.1 | 0.808 | 0.812 | 0.0037 | 10 nA | 10.0 | PASS |
| istatic | ff_27C_L0.9_H1.1 | n/a | 0.705 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1_H1 | n/a | 0.174 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H0.9 | n/a | 0.134 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L1.1_H1.1 | n/a | 0.238 | n/a | 10 nA | 10.0 | PASS |
| istatic | sf_27C_L0.9_H1.1 | 0.204 | 0.208 | 0.0038 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1_H1 | n/a | 0.0465 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H0.9 | 0.0331 | 0.037 | 0.0038 | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L1.1_H1.1 | n/a | 0.0623 | n/a | 10 nA | 10.0 | PASS |
| istatic | fs_27C_L0.9_H1.1 | n/a | 0.0413 | n/a | 10 nA | 10.0 | PASS |
| energy | tt_-40C_L1_H1 | n/a | 27.1 | n/a | 30 pJ | 30.0 | PASS |
| energy | tt_27C_L1_H1 | 26.2 | 27.2 | 1 | 30 pJ | 30.0 | PASS |
| energy | tt_125C_L1_H1 | n/a | 27.4 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_-40C_L1_H1 | n/a | 26.9 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_27C_L1_H1 | n/a | 26.9 | n/a | 30 pJ | 30.0 | PASS |
| energy | ss_125C_L1_H1 | 26.1 | 27.1 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_-40C_L1_H1 | 26.4 | 27.4 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | ff_27C_L1_H1 | 26.4 | 27.5 | 1 | 30 pJ | 30.0 | PASS |
| energy | ff_125C_L1_H1 | n/a | 27.7 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_-40C_L1_H1 | 26.1 | 27.1 | 0.96 | 30 pJ | 30.0 | PASS |
| energy | sf_27C_L1_H1 | n/a | 27.1 | n/a | 30 pJ | 30.0 | PASS |
| energy | sf_125C_L1_H1 | n/a | 27.3 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_-40C_L1_H1 | 26.2 | 27.2 | 0.99 | 30 pJ | 30.0 | PASS |
| energy | fs_27C_L1_H1 | n/a | 27.2 | n/a | 30 pJ | 30.0 | PASS |
| energy | fs_125C_L1_H1 | n/a | 27.4 | n/a | 30 pJ | 30.0 | PASS |
| energy (info, not held) | tt_-40C_L0.9_H0.9 | n/a | 21.7 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L1.1_H1.1 | n/a | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_-40C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L1.1_H1.1 | n/a | 33.2 | | | 30.0 | info |
| energy (info, not held) | tt_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L1.1_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | tt_125C_L0.9_H1.1 | n/a | 33.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H0.9 | n/a | 21.5 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L1.1_H1.1 | n/a | 32.9 | | | 30.0 | info |
| energy (info, not held) | ss_-40C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H0.9 | n/a | 21.6 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L1.1_H1.1 | n/a | 33 | | | 30.0 | info |
| energy (info, not held) | ss_27C_L0.9_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H0.9 | 21 | 21.8 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L1.1_H1.1 | n/a | 33.2 | | | 30.0 | info |
| energy (info, not held) | ss_125C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L1.1_H1.1 | 32.2 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_-40C_L0.9_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L1.1_H1.1 | 32.3 | 33.5 | | | 30.0 | info |
| energy (info, not held) | ff_27C_L0.9_H1.1 | n/a | 33.6 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H0.9 | n/a | 22.2 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L1.1_H1.1 | n/a | 33.8 | | | 30.0 | info |
| energy (info, not held) | ff_125C_L0.9_H1.1 | n/a | 33.8 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H0.9 | n/a | 21.7 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_-40C_L0.9_H1.1 | 32 | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L1.1_H1.1 | n/a | 33.1 | | | 30.0 | info |
| energy (info, not held) | sf_27C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H0.9 | n/a | 21.9 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L1.1_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | sf_125C_L0.9_H1.1 | n/a | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H0.9 | 21 | 21.7 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_-40C_L0.9_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H0.9 | n/a | 21.8 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L1.1_H1.1 | n/a | 33.3 | | | 30.0 | info |
| energy (info, not held) | fs_27C_L0.9_H1.1 | n/a | 33.4 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H0.9 | n/a | 22 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L1.1_H1.1 | n/a | 33.5 | | | 30.0 | info |
| energy (info, not held) | fs_125C_L0.9_H1.1 | n/a | 33.6 | | | 30.0 | info |
| toggle_lowvddl | tt_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | tt_27C_L0.8_H1 | 100 | 100 | -2.8e-08 | 90 % | (text) | PASS |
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
| toggle_lowvddl | ss_125C_L0.8_H0.9 | 100 | 100 | -8.3e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | ss_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_-40C_L0.8_H1.1 | 100 | 100 | -5.4e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_27C_L0.8_H1.1 | 100 | 100 | -9.5e-08 | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | ff_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_-40C_L0.8_H1.1 | 100 | 100 | -3.8e-09 | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | sf_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H0.9 | 100 | 100 | 0 | 90 % | (text) | PASS |
| toggle_lowvddl | fs_-40C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_27C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H0.9 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl | fs_125C_L0.8_H1.1 | n/a | 100 | n/a | 90 % | (text) | PASS |
| toggle_lowvddl MC 40 runs | sf_-40C_L0.8_H1.1 | mean n/a sigma n/a | mean 100 sigma 6.44e-09 worst 100 | | 90 % | (text) | yield 100 % PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.00016 | 0.00016 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0 | 0 | 0 | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.0002 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| startup | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0 | n/a | 1 us | (text) | PASS |
| vstress | tt_-40C_L1_H1 | n/a | 96.7 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H0.9 | n/a | 87.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L0.9_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1_H1 | 101 | 96.2 | -4.5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H0.9 | n/a | 87.1 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1_H1 | n/a | 95.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H0.9 | n/a | 86.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L0.9_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1_H1 | n/a | 97.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H0.9 | n/a | 88.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L0.9_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1_H1 | n/a | 96.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H0.9 | n/a | 87.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L0.9_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1_H1 | n/a | 95.9 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H0.9 | 90.6 | 86.7 | -3.9 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1_H1 | n/a | 96 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H0.9 | n/a | 86.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 | 110 | 105 | -5 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1_H1 | n/a | 95.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H0.9 | n/a | 86.5 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 | 110 | 105 | -4.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1_H1 | n/a | 95.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H0.9 | n/a | 86 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L0.9_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1_H1 | n/a | 96.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H0.9 | n/a | 87.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L0.9_H1.1 | 110 | 105 | -4.7 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1_H1 | n/a | 96 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H0.9 | n/a | 86.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1_H1 | n/a | 95.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H0.9 | n/a | 86.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L0.9_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1_H1 | n/a | 96.8 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H0.9 | 91.7 | 87.6 | -4.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L0.9_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1_H1 | n/a | 96.3 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H0.9 | n/a | 87.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 | n/a | 106 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L0.9_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1_H1 | n/a | 95.4 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H0.9 | n/a | 86.2 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 | n/a | 105 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L0.9_H1.1 | n/a | 104 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.4 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.6 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 102 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.3 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 100 | 100 | 0 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 100 | 100 | 0.1 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 101 | 101 | 0.2 | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 101 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| vstress | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 100 | n/a | 100 % | (text) | info (held at sky130_5v only) |
| ten_typ | tt_27C_L1_H1 | 1.5 | 2.1 | 0.6 | 3 ns | (text) | PASS |
| ten_worst | tt_-40C_L1_H1 | n/a | 1.91 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H0.9 | n/a | 2.31 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L1.1_H1.1 | n/a | 1.66 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_-40C_L0.9_H1.1 | n/a | 2.32 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1_H1 | 1.5 | 2.1 | 0.6 | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H0.9 | n/a | 2.52 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L1.1_H1.1 | n/a | 1.84 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_27C_L0.9_H1.1 | n/a | 2.51 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1_H1 | n/a | 2.44 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H0.9 | n/a | 2.86 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L1.1_H1.1 | n/a | 2.15 | n/a | 6 ns | (text) | PASS |
| ten_worst | tt_125C_L0.9_H1.1 | n/a | 2.83 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1_H1 | n/a | 2.32 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H0.9 | n/a | 2.9 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L1.1_H1.1 | n/a | 2 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_-40C_L0.9_H1.1 | n/a | 2.98 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1_H1 | n/a | 2.55 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H0.9 | n/a | 3.13 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L1.1_H1.1 | n/a | 2.21 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_27C_L0.9_H1.1 | n/a | 3.2 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1_H1 | n/a | 2.92 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H0.9 | 2.41 | 3.49 | 1.1 | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L1.1_H1.1 | n/a | 2.56 | n/a | 6 ns | (text) | PASS |
| ten_worst | ss_125C_L0.9_H1.1 | n/a | 3.53 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1_H1 | n/a | 1.6 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H0.9 | n/a | 1.88 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L1.1_H1.1 | 1.04 | 1.42 | 0.37 | 6 ns | (text) | PASS |
| ten_worst | ff_-40C_L0.9_H1.1 | n/a | 1.86 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1_H1 | n/a | 1.77 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H0.9 | n/a | 2.07 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L1.1_H1.1 | 1.16 | 1.57 | 0.41 | 6 ns | (text) | PASS |
| ten_worst | ff_27C_L0.9_H1.1 | n/a | 2.03 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1_H1 | n/a | 2.08 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H0.9 | n/a | 2.4 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L1.1_H1.1 | n/a | 1.86 | n/a | 6 ns | (text) | PASS |
| ten_worst | ff_125C_L0.9_H1.1 | n/a | 2.33 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1_H1 | n/a | 1.92 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H0.9 | n/a | 2.37 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L1.1_H1.1 | n/a | 1.65 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_-40C_L0.9_H1.1 | 1.6 | 2.46 | 0.85 | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1_H1 | n/a | 2.11 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H0.9 | n/a | 2.57 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L1.1_H1.1 | n/a | 1.83 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_27C_L0.9_H1.1 | n/a | 2.65 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1_H1 | n/a | 2.44 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H0.9 | n/a | 2.91 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L1.1_H1.1 | n/a | 2.13 | n/a | 6 ns | (text) | PASS |
| ten_worst | sf_125C_L0.9_H1.1 | n/a | 2.96 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1_H1 | n/a | 1.92 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H0.9 | 1.59 | 2.29 | 0.69 | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L1.1_H1.1 | n/a | 1.69 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_-40C_L0.9_H1.1 | n/a | 2.25 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1_H1 | n/a | 2.12 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H0.9 | n/a | 2.5 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L1.1_H1.1 | n/a | 1.88 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_27C_L0.9_H1.1 | n/a | 2.45 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1_H1 | n/a | 2.47 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H0.9 | n/a | 2.86 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L1.1_H1.1 | n/a | 2.2 | n/a | 6 ns | (text) | PASS |
| ten_worst | fs_125C_L0.9_H1.1 | n/a | 2.78 | n/a | 6 ns | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.413 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.413 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.436 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.792 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.792 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.824 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.272 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.272 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.348 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.348 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.348 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.392 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.455 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.455 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.483 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.797 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.797 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.853 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.3 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.3 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.384 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.387 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.387 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.435 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.399 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.399 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.381 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.715 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.715 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.824 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.261 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.259 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.318 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.357 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.398 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.398 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.381 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.715 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.715 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.824 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.319 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.357 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 100 ns ramp | 0.308 | 0.413 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp | 0.308 | 0.413 | 0.1 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 100 ns ramp | 0.304 | 0.424 | 0.12 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 100 ns ramp | 0.363 | 0.992 | 0.63 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 100 ns ramp | 0.363 | 0.992 | 0.63 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 100 ns ramp | 0.363 | 1.05 | 0.69 | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.253 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.253 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.32 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.426 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.46 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.04 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.285 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.285 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.354 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.411 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.411 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.473 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.39 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.39 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.376 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.224 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.224 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.29 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.338 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.338 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.389 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.389 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.389 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.376 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.954 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.224 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.224 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.291 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.338 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.338 | n/a | 10 % | (text) | PASS |
| en_hold | tt_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.389 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.52 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.52 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.52 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.407 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.407 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.492 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.626 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.626 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.709 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.563 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.563 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.567 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.39 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.43 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.504 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.504 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.554 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.707 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.707 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.789 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.477 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.477 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.491 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.26 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.443 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.572 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.572 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.643 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.493 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.25 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.26 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.444 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.572 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.572 | n/a | 10 % | (text) | PASS |
| en_hold | tt_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.643 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.463 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.48 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.799 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.799 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.848 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.317 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.317 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.396 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.404 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.404 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.441 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.523 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.523 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.53 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.851 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.851 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.931 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.348 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.348 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.437 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.446 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.446 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.491 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.419 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.419 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.441 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.81 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.81 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.786 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.289 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.289 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.353 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.405 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.421 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.421 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.442 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.81 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.81 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.786 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.289 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.289 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.349 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.405 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.462 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.462 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.464 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.991 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.991 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.284 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.284 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.362 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.457 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.502 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.502 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.536 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.06 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.361 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.361 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.448 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.448 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.508 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.422 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.422 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.43 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.976 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.976 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.271 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.271 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.414 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.425 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.425 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.431 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.976 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.976 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.27 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.27 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.333 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ss_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.414 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.525 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.525 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.521 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.38 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.38 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.45 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.393 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.393 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.457 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.683 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.683 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.784 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.39 | 0.571 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.39 | 0.571 | 0.18 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.38 | 0.577 | 0.2 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.684 | 1.49 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.684 | 1.49 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.712 | 1.51 | 0.8 | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.461 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.461 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.514 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.784 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.784 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.874 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.47 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.47 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.485 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.413 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.618 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.618 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.473 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.473 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.486 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.29 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.363 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.413 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.618 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.618 | n/a | 10 % | (text) | PASS |
| en_hold | ss_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.388 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.758 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.758 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.758 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.238 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.238 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.304 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.305 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.305 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.345 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.415 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.415 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.416 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.771 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.771 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.806 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.274 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.274 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.335 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.381 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.245 | 0.342 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.245 | 0.342 | 0.097 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.257 | 0.369 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.28 | 0.711 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.28 | 0.71 | 0.43 | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.213 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.213 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.277 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.313 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.341 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.341 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.368 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.711 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.71 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.213 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.213 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.278 | n/a | 10 % | (text) | PASS |
| en_hold | ff_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.313 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.37 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.37 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.385 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.946 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.946 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.945 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.214 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.214 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.281 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.295 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.295 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.375 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.423 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.411 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.05 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.246 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.246 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.312 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.334 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.334 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.414 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | 0.244 | 0.343 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | 0.244 | 0.343 | 0.099 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | 0.253 | 0.361 | 0.11 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | 0.339 | 0.876 | 0.54 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | 0.346 | 0.88 | 0.53 | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.199 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.199 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.256 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.342 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.342 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.342 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.362 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.876 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.876 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.88 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.199 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.199 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.257 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.287 | n/a | 10 % | (text) | PASS |
| en_hold | ff_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.342 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.17 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.18 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.494 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.494 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.543 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.577 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.577 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.677 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.587 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.589 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.27 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.28 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.563 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.563 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.611 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.675 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.675 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.755 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.494 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.494 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.487 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.435 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.435 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.488 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.613 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.496 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.496 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.488 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.11 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.14 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.435 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.435 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.489 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.529 | n/a | 10 % | (text) | PASS |
| en_hold | ff_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.613 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.431 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.431 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.43 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.551 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.551 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.567 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.272 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.272 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.353 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.344 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.344 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.402 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.472 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.472 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.482 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.596 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.596 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.603 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.296 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.296 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.39 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.385 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.385 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.444 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.379 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.379 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.389 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.508 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.508 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.509 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.24 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.24 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.321 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | 0.276 | 0.378 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | 0.276 | 0.378 | 0.1 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | 0.308 | 0.391 | 0.083 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | 0.304 | 0.508 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | 0.304 | 0.509 | 0.2 | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.24 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.24 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.322 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | sf_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.366 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.432 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.432 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.434 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 0.728 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 0.728 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 0.765 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.292 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.292 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.354 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.354 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.432 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.464 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.464 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.482 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 0.779 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 0.779 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 0.762 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.296 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.296 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.368 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.388 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.388 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.478 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.382 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.382 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.694 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.694 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.693 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.229 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.229 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.303 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.314 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.314 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.38 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.381 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 0.694 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 0.694 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 0.693 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.229 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.229 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.303 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.314 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.314 | n/a | 10 % | (text) | PASS |
| en_hold | sf_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.569 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.569 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.581 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.13 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.549 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.549 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.618 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.695 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.695 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.793 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.627 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.627 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.631 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.22 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.656 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.656 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.698 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.822 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.822 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.888 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.524 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.524 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.53 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.554 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.716 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.524 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.524 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.532 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.08 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.09 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.555 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.63 | n/a | 10 % | (text) | PASS |
| en_hold | sf_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.716 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.421 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.421 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.414 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.96 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.96 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.98 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.288 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.288 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.346 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.376 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.376 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.469 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | 0.348 | 0.462 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | 0.348 | 0.462 | 0.11 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | 0.334 | 0.494 | 0.16 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | 0.55 | 2.04 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | 0.55 | 2.04 | 1.5 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | 0.507 | 2.12 | 1.6 | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.316 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.384 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.384 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.384 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.527 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.379 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.379 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.391 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.66 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.66 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 2.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.26 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.26 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.317 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.325 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.325 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.434 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.38 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.38 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.39 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.66 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.66 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 2.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.26 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.26 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.318 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.325 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.325 | n/a | 10 % | (text) | PASS |
| en_hold | fs_-40C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.434 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.411 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.411 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.86 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.86 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.97 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.261 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.261 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.31 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.445 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.445 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.575 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.455 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.455 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.444 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 2.01 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 2.01 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 2.02 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.291 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.291 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.343 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.469 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.469 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.637 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.377 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.234 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.234 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.284 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.522 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.371 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.371 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.377 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.74 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.234 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.234 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.281 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.394 | n/a | 10 % | (text) | PASS |
| en_hold | fs_27C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.522 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 100 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 100 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 100 ns ramp | n/a | 0.491 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 100 ns ramp | n/a | 1.72 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 100 ns ramp | n/a | 1.72 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 100 ns ramp | n/a | 1.72 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN lo, 10000 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN hi, 10000 ns ramp | n/a | 0.369 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddl first, IN tog, 10000 ns ramp | n/a | 0.426 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN lo, 10000 ns ramp | n/a | 0.605 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN hi, 10000 ns ramp | n/a | 0.605 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1_H1 vddh first, IN tog, 10000 ns ramp | n/a | 0.687 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 100 ns ramp | n/a | 0.535 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 100 ns ramp | n/a | 0.535 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 100 ns ramp | n/a | 0.526 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 100 ns ramp | n/a | 1.85 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 100 ns ramp | n/a | 1.85 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 100 ns ramp | n/a | 1.91 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN lo, 10000 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN hi, 10000 ns ramp | n/a | 0.401 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddl first, IN tog, 10000 ns ramp | n/a | 0.479 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN lo, 10000 ns ramp | n/a | 0.636 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN hi, 10000 ns ramp | n/a | 0.636 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H0.9 vddh first, IN tog, 10000 ns ramp | n/a | 0.758 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.446 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.446 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.468 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.61 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.61 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.62 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.332 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.383 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L1.1_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.628 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 100 ns ramp | n/a | 0.447 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 100 ns ramp | n/a | 0.447 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 100 ns ramp | n/a | 0.471 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 100 ns ramp | n/a | 1.61 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 100 ns ramp | n/a | 1.61 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 100 ns ramp | n/a | 1.62 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN lo, 10000 ns ramp | n/a | 0.333 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN hi, 10000 ns ramp | n/a | 0.333 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddl first, IN tog, 10000 ns ramp | n/a | 0.384 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN lo, 10000 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN hi, 10000 ns ramp | n/a | 0.534 | n/a | 10 % | (text) | PASS |
| en_hold | fs_125C_L0.9_H1.1 vddh first, IN tog, 10000 ns ramp | n/a | 0.628 | n/a | 10 % | (text) | PASS |
| istatic_en | tt_27C_L1_H1 | 0.0629 | 0.0694 | 0.0065 | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H0.9 | n/a | 0.0546 | n/a | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L1.1_H1.1 | n/a | 0.0951 | n/a | 10 nA | (text) | PASS |
| istatic_en | tt_27C_L0.9_H1.1 | n/a | 0.0769 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1_H1 | n/a | 0.0148 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H0.9 | 0.00512 | 0.0133 | 0.0082 | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L1.1_H1.1 | n/a | 0.0176 | n/a | 10 nA | (text) | PASS |
| istatic_en | ss_27C_L0.9_H1.1 | n/a | 0.0139 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1_H1 | n/a | 0.609 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H0.9 | n/a | 0.472 | n/a | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L1.1_H1.1 | 0.808 | 0.809 | 0.0012 | 10 nA | (text) | PASS |
| istatic_en | ff_27C_L0.9_H1.1 | n/a | 0.702 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1_H1 | n/a | 0.179 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H0.9 | n/a | 0.139 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L1.1_H1.1 | n/a | 0.244 | n/a | 10 nA | (text) | PASS |
| istatic_en | sf_27C_L0.9_H1.1 | 0.207 | 0.212 | 0.0048 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1_H1 | n/a | 0.0461 | n/a | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H0.9 | 0.0331 | 0.037 | 0.0039 | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L1.1_H1.1 | n/a | 0.0615 | n/a | 10 nA | (text) | PASS |
| istatic_en | fs_27C_L0.9_H1.1 | n/a | 0.0413 | n/a | 10 nA | (text) | PASS |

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
