# split_input level shifter + tapered driver on IHP SG13G2 (130 nm BiCMOS, open PDK)

Datasheet written by `python -m zapshift views --kit sg13g2 --topology split_input --corners ci --mc 40` from the sizing record `netlists/sg13g2/split_input.yaml`. Every figure below comes from that run: post-extraction = Magic C-only extraction of the built layout through the spec's benches.

**Verdict: PASS** against spec/spec.yaml on the extracted block (ci corner set, 40-run Monte Carlo on the rows that ask for it).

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

![schematic](sg13g2/split_input_schematic.svg)

Drawn by xschem from `../views/sg13g2/split_input.sch` (kit device symbols); symbol `../views/sg13g2/split_input.sym`.

## Layout

![layout](sg13g2/split_input_layout.png)

| part | drawn area (um^2) |
|---|---|
| shifter | 71.2 |
| driver | 178.0 |
| block | 249.1 |
| utilisation | 37 % |

Boundary 28.010 x 8.895 um (LEF SIZE; the top cell's bounding box).

## Spec table

Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the record's netlist. Margin is the distance to the limit at the worst point (or the worst MC sample, if worse), relative to the limit.

| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.87 | 1.87 (tt_27C_L1_H1) | 1.33 | 1.87 | 0.0108 | 37 % | PASS |
| tpd_worst | 6 ns | 6.0 | 1.87 | 3.04 (ss_125C_L0.9_H0.9) | 2.08 | n/a | n/a | 49 % | PASS |
| trf | 1 ns | 1.0 | 0.619 | 0.917 (ss_125C_L0.9_H0.9) | 0.896 | n/a | n/a | 8 % | PASS |
| duty | 5 % | 5.0 | 1.44 | 2.53 (ss_125C_L0.9_H0.9) | 0.269 | 1.44 | 0.0818 | 49 % | PASS |
| istatic | 10 nA | 10.0 | 0.0371 | 0.436 (ff_27C_L1.1_H1.1) | 0.436 | n/a | n/a | 96 % | PASS |
| energy | 30 pJ | 30.0 | 26.9 | 27.2 (ff_27C_L1_H1) | 26.3 | n/a | n/a | 9 % | PASS |
| toggle_lowvddl | 90 % | (text) | n/a | 100 (ss_125C_L0.8_H0.9) | 100 | 100 | 0 | 11 % | PASS |
| startup | 1 us | (text) | n/a | 0.00017 (tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp) | 0.00017 | n/a | n/a | 100 % | PASS |
| vstress | 100 % | (text) | 103 | 111 (sf_-40C_L0.9_H1.1) | 116 | n/a | n/a | -11 % | info (held at sky130_5v only) |
| area_shifter | 250 um^2 | 250.0 | 71.2 | 71.2 (drawn) | n/a | n/a | n/a | 72 % | PASS |
| area_driver | 600 um^2 | 600.0 | 178 | 178 (drawn) | n/a | n/a | n/a | 70 % | PASS |

## Plots

Delay and duty distortion per corner, against temperature (post-extraction):

![corners](sg13g2/split_input_corners.png)

Output waveform at typical (post-extraction):

![wave](sg13g2/split_input_wave.png)

Monte Carlo (mismatch) histograms, post-extraction:

![mc](sg13g2/split_input_mc.png)

## Timing and power views (post-extraction)

Liberty NLDM over input slew 0.1, 0.5, 1.5 ns x load 1, 2, 3 pF.

| corner | file | cell_rise / cell_fall at 0.1 ns, 2 pF (ns) | leakage IN low / high (nW) | IN cap (fF) |
|---|---|---|---|---|
| typical tt_27C_L1_H1 | `split_input.lib` | 1.589 / 1.873 | 0.804 / 0.648 | 27.5 |
| slow ss_125C_L0.9_H0.9 | `split_input_ss_125C_L0p9_H0p9.lib` | 2.542 / 3.042 | 4.57 / 2.13 | 26.4 |
| fast ff_-40C_L1.1_H1.1 | `split_input_ff_m40C_L1p1_H1p1.lib` | 1.140 / 1.268 | 1.06 / 0.572 | 28.9 |

Verilog model `../views/sg13g2/split_input.v`: TPLH 1.589 ns, TPHL 1.873 ns (typical); OUT is x while a supply is off. Testbench: `../views/sg13g2/tb_split_input.v` (Icarus Verilog).

## How to use it

SPICE (the sized schematic netlist, or the extracted one for sign-off):

```spice
.include netlists/sg13g2/split_input.spice
X1 in out vddl vddh vss split_input
```

xschem: put `views/sg13g2` on XSCHEM_LIBRARY_PATH (with the kit's xschemrc) and place `split_input.sym`.

Verilog:

```verilog
split_input u_ls (.IN(in_lv), .OUT(out_hv), .VDDL(vddl), .VDDH(vddh), .VSS(vss));
```

Place and route: `../views/sg13g2/split_input.lef` (abstract) with `../views/sg13g2/split_input.lib` (and the corner libraries beside it).

## Known weak points

The rows with the least margin (post-extraction, worst corner or worst Monte Carlo sample):

- **trf** (Output rise and fall time 10-90 % (worse edge)): 0.917 ns at ss_125C_L0.9_H0.9 against 1 (8 % margin).
- **energy** (Switching energy per cycle at 50 MHz, both rails (ideal C V^2 = 21.8 pJ)): 27.2 pJ at ff_27C_L1_H1 against 30 (9 % margin).
- **toggle_lowvddl** (Correct toggling at 0.8 x nominal VDDL (worst edge's swing, % of VDDH)): 100 % at ss_125C_L0.8_H0.9 against 90 (11 % margin); Monte Carlo worst 100, yield 100 %.
- Information only at this operating point: **vstress** (Device voltage stress, worst device and terminal pair (% of its allowed voltage)) reads 111 % at sf_-40C_L0.9_H1.1 against 100; the spec holds it at sky130_5v only (its reason in spec/spec.yaml).

Corner coverage: the CI subset (typical and the extremes); the full set is run by `--corners full`.
