# cross_coupled level shifter + tapered driver on IHP SG13G2 (130 nm BiCMOS, open PDK)

Datasheet written by `python -m zapshift views --kit sg13g2 --topology cross_coupled --corners ci --mc 40` from the sizing record `netlists/sg13g2/cross_coupled.yaml`. Every figure below comes from that run: post-extraction = Magic C-only extraction of the built layout through the spec's benches.

**Verdict: FAIL** against spec/spec.yaml on the extracted block (ci corner set, 40-run Monte Carlo on the rows that ask for it).

## Pinout

| pin | direction | LEF use | LEF layer | what |
|---|---|---|---|---|
| IN | input | SIGNAL | Metal1 | logic input, VDDL domain |
| OUT | output | SIGNAL | Metal1 | driver output, VDDH domain (sized for the spec's load) |
| VDDL | inout | POWER | Metal1 | low-side supply |
| VDDH | inout | POWER | Metal1 | high-side supply |
| VSS | inout | GROUND | Metal1 | ground (both domains) |

Supplies: VDDL = 1.2 V (low side), VDDH = 3.3 V (high side), common VSS. OUT follows IN (non-inverting).

## Schematic

![schematic](sg13g2/cross_coupled_schematic.png)

Drawn by xschem from `../views/sg13g2/cross_coupled.sch` (kit device symbols); symbol `../views/sg13g2/cross_coupled.sym`.

## Layout

![layout](sg13g2/cross_coupled_layout.png)

| part | drawn area (um^2) |
|---|---|
| shifter | 145.0 |
| driver | 231.8 |
| block | 376.9 |

Boundary 25.750 x 14.635 um (LEF SIZE; the top cell's bounding box).

## Spec table

Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the record's netlist. Margin is the distance to the limit at the worst point (or the worst MC sample, if worse), relative to the limit.

| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.96 | 1.96 (tt_27C_L1_H1) | 1.51 | 1.96 | 0.0117 | 34 % | PASS |
| tpd_worst | 6 ns | 6.0 | 1.96 | 3.14 (ss_125C_L0.9_H0.9) | 2.38 | n/a | n/a | 48 % | PASS |
| trf | 1 ns | 1.0 | 0.727 | 1.14 (ss_125C_L0.9_H0.9) | 1.14 | n/a | n/a | -14 % | FAIL |
| duty | 5 % | 5.0 | 5.64 | 9.05 (ss_125C_L0.9_H0.9) | 6.06 | 5.64 | 0.0605 | -81 % | FAIL |
| istatic | 10 nA | 10.0 | 0.0358 | 0.433 (ff_27C_L1.1_H1.1) | 0.433 | n/a | n/a | 96 % | PASS |
| energy | 30 pJ | 30.0 | 25.8 | 26 (ff_27C_L1_H1) | 25.3 | n/a | n/a | 13 % | PASS |
| toggle_lowvddl | 90 % | (text) | n/a | 100 (ss_125C_L0.8_H0.9) | 100 | 100 | 1.21e-10 | 11 % | PASS |
| startup | 1 us | (text) | n/a | 0.00023 (tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp) | 0.00023 | n/a | n/a | 100 % | PASS |
| area_shifter | 250 um^2 | 250.0 | 145 | 145 (drawn) | n/a | n/a | n/a | 42 % | PASS |
| area_driver | 600 um^2 | 600.0 | 232 | 232 (drawn) | n/a | n/a | n/a | 61 % | PASS |

## Plots

Delay and duty distortion per corner, against temperature (post-extraction):

![corners](sg13g2/cross_coupled_corners.png)

Output waveform at typical (post-extraction):

![wave](sg13g2/cross_coupled_wave.png)

Monte Carlo (mismatch) histograms, post-extraction:

![mc](sg13g2/cross_coupled_mc.png)

## Timing and power views (post-extraction)

Liberty NLDM over input slew 0.1, 0.5, 1.5 ns x load 1, 2, 3 pF.

| corner | file | cell_rise / cell_fall at 0.1 ns, 2 pF (ns) | leakage IN low / high (nW) | IN cap (fF) |
|---|---|---|---|---|
| typical tt_27C_L1_H1 | `cross_coupled.lib` | 0.837 / 1.958 | 0.0622 / 0.0555 | 31.9 |
| slow ss_125C_L0.9_H0.9 | `cross_coupled_ss_125C_L0p9_H0p9.lib` | 1.337 / 3.139 | 2.88 / 1.43 | 30.6 |
| fast ff_-40C_L1.1_H1.1 | `cross_coupled_ff_m40C_L1p1_H1p1.lib` | 0.581 / 1.341 | 0.36 / 0.0991 | 33.6 |

Verilog model `../views/sg13g2/cross_coupled.v`: TPLH 0.837 ns, TPHL 1.958 ns (typical); OUT is x while a supply is off. Testbench: `../views/sg13g2/tb_cross_coupled.v` (Icarus Verilog).

## How to use it

SPICE (the sized schematic netlist, or the extracted one for sign-off):

```spice
.include netlists/sg13g2/cross_coupled.spice
X1 in out vddl vddh vss cross_coupled
```

xschem: put `views/sg13g2` on XSCHEM_LIBRARY_PATH (with the kit's xschemrc) and place `cross_coupled.sym`.

Verilog:

```verilog
cross_coupled u_ls (.IN(in_lv), .OUT(out_hv), .VDDL(vddl), .VDDH(vddh), .VSS(vss));
```

Place and route: `../views/sg13g2/cross_coupled.lef` (abstract) with `../views/sg13g2/cross_coupled.lib` (and the corner libraries beside it).

## Known weak points

The rows with the least margin (post-extraction, worst corner or worst Monte Carlo sample):

- **duty** (Duty distortion at 50 MHz, |duty out - duty in|): 9.05 % at ss_125C_L0.9_H0.9 against 5 (-81 % margin); Monte Carlo worst 5.79, yield 0 %.
- **trf** (Output rise and fall time 10-90 % (worse edge)): 1.14 ns at ss_125C_L0.9_H0.9 against 1 (-14 % margin).
- **toggle_lowvddl** (Correct toggling at 0.8 x nominal VDDL (worst edge's swing, % of VDDH)): 100 % at ss_125C_L0.8_H0.9 against 90 (11 % margin); Monte Carlo worst 100, yield 100 %.

Failing rows: trf, duty.

Corner coverage: the CI subset (typical and the extremes); the full set is run by `--corners full`.
