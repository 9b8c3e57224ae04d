<!-- zapshift stamp f50ca1fe2710efd1  2026-12-16T20:12:48+00:00  git 49db51c80e27+dirty
     inputs (sha256): signoff:sg13g2/cross_coupled 16f5490806f8, signoff:sg13g2/split_input 1ef0f44f22df, signoff:sg13g2/wilson 6de3f43176c3, signoff:sky130/cross_coupled 048d73375b0a, signoff:sky130/split_input 37ea44f13a3e, signoff:sky130/wilson 85b7dffe65de, signoff:sg13g2/split_input_en ed03a8ac1ff4, signoff:sky130/cross_coupled_en 701b0e9345e0, signoff:sky130_5v/cross_coupled 8c16ca896b7b, signoff:sky130_5v/wilson 8837df35a728, signoff:sky130_5v/split_input 81b49124951c
     tools: -
     status: PASS
     scope: whole study -->

# zapshift study: ranking

Rank = smallest drawn block area among the blocks that are **signed off**: every row of spec/spec.yaml held on the extracted block at the full corner set (40-run Monte Carlo where the row asks), the kit's full DRC deck clean, LVS matching the simulated netlist, the guard-ring rule clean. All figures are post-extraction worst cases from each block's sign-off: build/<kit>/<topology>/signoff.json, or the block's entry in the committed reports/summary.json while its record and flow hashes hold; a block without a fresh sign-off is listed as not signed off. Brief's area limits: shifter 250 um^2, driver 600 um^2.

## sg13g2

Front: ![front](sg13g2/front.png)

| rank | topology | block um^2 | shifter um^2 (<= 250) | driver um^2 (<= 600) | utilisation | tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | MC yield | DRC | LVS | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | split_input | 249.1 | 71.2 | 178.0 | 36.9 % | 1.87 | 3.04 | 0.917 | 2.53 | 27.5 | 0.44 | 100 % | clean | match | PASS |
| 2 | cross_coupled | 283.5 | 66.9 | 216.6 | 36.3 % | 1.75 | 2.79 | 0.908 | 3.85 | 27.2 | 0.504 | 100 % | clean | match | PASS |
| 3 | wilson | 306.3 | 97.3 | 209.0 | 36.6 % | 2.08 | 3.34 | 0.909 | 3.67 | 28.5 | 2.44 | 100 % | clean | match | PASS |

## sky130

Front: ![front](sky130/front.png)

| rank | topology | block um^2 | shifter um^2 (<= 250) | driver um^2 (<= 600) | utilisation | tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | MC yield | DRC | LVS | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | cross_coupled | 359.8 | 88.8 | 270.9 | 35.6 % | 1.63 | 2.49 | 0.919 | 0.789 | 28.1 | 6.87 | 100 % | clean | match | PASS |
| 2 | wilson | 373.1 | 123.2 | 249.9 | 38 % | 1.86 | 2.92 | 0.921 | 3.49 | 28.5 | 0.783 | 100 % | clean | match | PASS |
| 3 | split_input | 414.2 | 124.9 | 289.3 | 33.9 % | 1.55 | 2.19 | 0.946 | 1.29 | 27.8 | 5 | 100 % | clean | match | PASS |

## Next release: enable variants, inverting option, 5 V

Post-extraction worst cases from the variants' own sign-offs (full corner set, 40-run Monte Carlo, DRC, LVS); 'vs 3.3 V' is the block area against the kit's winner.

| block | block um^2 | vs winner um^2 | tpd typ ns | tpd worst ns | duty % | energy pJ | DRC / LVS | verdict |
|---|---|---|---|---|---|---|---|---|
| sg13g2/split_input_en | 325.9 | +76.7 | 2.08 | 3.5 | 3.78 | 27.7 | clean / match | PASS |
| sg13g2/split_input with invert: true | 249.1 | +0.0 (inverting option) | | | | | | drawn only |
| sky130/cross_coupled_en | 443.2 | +83.4 | 2.09 | 3.05 | 2.37 | 29 | clean / match | PASS |
| sky130/cross_coupled with invert: true | 359.8 | +0.0 (inverting option) | | | | | | drawn only |
| sky130_5v/cross_coupled | 374.3 | +14.5 | 1.28 | 1.8 | 2.27 | 67.6 | clean / match | FAIL (vstress) |
| sky130_5v/wilson | 344.8 | -15.0 | 1.41 | 1.98 | 2.59 | 63.5 | clean / match | FAIL (toggle_lowvddl, vstress) |
| sky130_5v/split_input | 353.1 | -6.7 | 1.43 | 1.98 | 4.58 | 63.7 | clean / match | FAIL (vstress) |
