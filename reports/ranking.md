<!-- zapshift stamp e0f3d6990f2c92a7  2026-12-16T23:20:53+00:00  git 7626742759e3+dirty
     inputs (sha256): signoff:sg13g2/cross_coupled f29ed419a019, signoff:sg13g2/split_input 283b7ad19b22, signoff:sg13g2/wilson f433d4a2dc27, signoff:sky130/cross_coupled f41d95a2dcd1, signoff:sky130/split_input 4042f4c04bb9, signoff:sky130/wilson 19fed4245fbb, signoff:sg13g2/split_input_en 9e4c7a6ad024, signoff:sky130/cross_coupled_en 259503fb8b58, signoff:sky130_5v/cross_coupled f3790c6a6efa, signoff:sky130_5v/wilson 111133a343ec, signoff:sky130_5v/split_input 6adf031e8db4
     tools: -
     status: PASS
     scope: whole study -->

# zapshift study: ranking

Rank = smallest drawn block area among the blocks that are **signed off**: every row of spec/spec.yaml held on the extracted block at the full corner set (40-run Monte Carlo where the row asks), the kit's full DRC deck clean, LVS matching the simulated netlist, the guard-ring rule clean. All figures are post-extraction worst cases from each block's sign-off: build/<kit>/<topology>/signoff.json, or the block's entry in the committed reports/summary.json while its record and flow hashes hold; a block without a fresh sign-off is listed as not signed off. Brief's area limits: shifter 250 um^2, driver 600 um^2.

## sg13g2

Front: ![front](sg13g2/front.png)

| rank | topology | block um^2 | shifter um^2 (<= 250) | driver um^2 (<= 600) | utilisation | tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | MC yield | DRC | LVS | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | split_input | 244.1 | 66.2 | 177.9 | 39.2 % | 1.92 | 3.15 | 0.884 | 3.92 | 27.7 | 0.46 | 100 % | clean | match | PASS |
| 2 | cross_coupled | 283.5 | 66.9 | 216.6 | 36.3 % | 1.75 | 2.79 | 0.908 | 3.85 | 27.2 | 0.504 | 100 % | clean | match | PASS |
| 3 | wilson | 291.4 | 96.5 | 194.8 | 36.6 % | 2.01 | 3.26 | 0.932 | 4.3 | 28.5 | 2.54 | 100 % | clean | match | PASS |

## sky130

Front: ![front](sky130/front.png)

| rank | topology | block um^2 | shifter um^2 (<= 250) | driver um^2 (<= 600) | utilisation | tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | MC yield | DRC | LVS | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | cross_coupled | 339.0 | 84.1 | 254.9 | 36.4 % | 1.72 | 2.56 | 0.955 | 1.1 | 27.8 | 6.39 | 100 % | clean | match | PASS |
| 2 | wilson | 367.4 | 121.2 | 246.2 | 38 % | 1.8 | 2.98 | 0.914 | 4.11 | 29.6 | 1.3 | 100 % | clean | match | PASS |
| 3 | split_input | 385.6 | 139.3 | 246.3 | 35.6 % | 1.71 | 2.4 | 0.957 | 2.5 | 27.8 | 0.754 | 100 % | clean | match | PASS |

## Next release: enable variants, inverting option, 5 V

Post-extraction worst cases from the variants' own sign-offs (full corner set, 40-run Monte Carlo, DRC, LVS); 'vs 3.3 V' is the block area against the kit's winner.

| block | block um^2 | vs winner um^2 | tpd typ ns | tpd worst ns | duty % | energy pJ | DRC / LVS | verdict |
|---|---|---|---|---|---|---|---|---|
| sg13g2/split_input_en | 325.9 | +81.8 | 2.08 | 3.5 | 3.78 | 27.7 | clean / match | PASS |
| sg13g2/split_input with invert: true | 244.1 | +0.0 (inverting option) | | | | | | drawn only |
| sky130/cross_coupled_en | 443.2 | +104.2 | 2.09 | 3.05 | 2.37 | 29 | clean / match | PASS |
| sky130/cross_coupled with invert: true | 339.0 | +0.0 (inverting option) | | | | | | drawn only |
| sky130_5v/cross_coupled | 374.3 | +35.3 | 1.28 | 1.8 | 2.27 | 67.6 | clean / match | FAIL (vstress) |
| sky130_5v/wilson | 344.8 | +5.8 | 1.41 | 1.98 | 2.59 | 63.5 | clean / match | FAIL (toggle_lowvddl, vstress) |
| sky130_5v/split_input | 353.1 | +14.1 | 1.43 | 1.98 | 4.58 | 63.7 | clean / match | FAIL (vstress) |
