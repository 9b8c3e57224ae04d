<!-- zapshift stamp d266385b8036817b  2026-12-16T15:52:05+00:00  git 668e1eed558f+dirty
     inputs (sha256): signoff:sg13g2/cross_coupled 25fdd43a8a42, signoff:sg13g2/split_input c14251183d46, signoff:sg13g2/wilson 7dbca537067d, signoff:sky130/cross_coupled f557f183967a, signoff:sky130/split_input 4210a89a3d00, signoff:sky130/wilson b471224e7fab
     tools: -
     status: PASS
     scope: whole study -->

# zapshift study: ranking

Rank = smallest drawn block area among the blocks that are **signed off**: every row of spec/spec.yaml held on the extracted block at the full corner set (40-run Monte Carlo where the row asks), the kit's full DRC deck clean, LVS matching the simulated netlist, the guard-ring rule clean. All figures are post-extraction worst cases from build/<kit>/<topology>/signoff.json; a block without a fresh sign-off is listed as not signed off. Brief's area limits: shifter 250 um^2, driver 600 um^2.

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
| 2 | split_input | 414.2 | 124.9 | 289.3 | 33.9 % | 1.55 | 2.19 | 0.946 | 1.29 | 27.8 | 5 | 100 % | clean | match | PASS |
| - | wilson | 431.6 | 134.0 | 297.6 | 33.3 % | 2.6 | 5.9 | 0.917 | 16.9 | 29.3 | 2.57 | 100 % | clean | match | FAIL |

## Next release: enable variants, inverting option, 5 V

Post-extraction worst cases from the variants' own sign-offs (full corner set, 40-run Monte Carlo, DRC, LVS); 'vs 3.3 V' is the block area against the kit's winner.

| block | block um^2 | vs winner um^2 | tpd typ ns | tpd worst ns | duty % | energy pJ | DRC / LVS | verdict |
|---|---|---|---|---|---|---|---|---|
| sg13g2/split_input_en | | | | | | | | not signed off (no fresh sign-off) |
| sg13g2/split_input with invert: true | 249.1 | +0.0 (inverting option) | | | | | | drawn only |
| sky130/cross_coupled_en | | | | | | | | not signed off (no fresh sign-off) |
| sky130/cross_coupled with invert: true | 359.8 | +0.0 (inverting option) | | | | | | drawn only |
| sky130_5v/cross_coupled | | | | | | | | not signed off (no fresh sign-off) |
| sky130_5v/wilson | | | | | | | | not signed off (no fresh sign-off) |
| sky130_5v/split_input | | | | | | | | not signed off (no fresh sign-off) |
