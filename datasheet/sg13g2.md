# split_input level shifter + tapered driver on IHP SG13G2 (130 nm BiCMOS, open PDK)

Datasheet written by `python -m zapshift views --kit sg13g2 --topology split_input --corners full --mc 40` from the sizing record `netlists/sg13g2/split_input.yaml`. Every figure below comes from that run: post-extraction = Magic C-only extraction of the built layout through the spec's benches.

**Verdict: PASS** against spec/spec.yaml on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it).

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
| shifter | 66.2 |
| driver | 177.9 |
| block | 244.1 |
| utilisation | 39 % |

Boundary 29.680 x 8.225 um (LEF SIZE; the top cell's bounding box).

## Spec table

Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the record's netlist (ci corners, no Monte Carlo). Margin is the distance to the limit at the worst point (or the worst MC sample, if worse), relative to the limit.

| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.92 | 1.92 (tt_27C_L1_H1) | 1.28 | 1.92 | 0.00982 | 35 % | PASS |
| tpd_worst | 6 ns | 6.0 | 1.92 | 3.15 (ss_125C_L0.9_H0.9) | 2.03 | n/a | n/a | 47 % | PASS |
| trf | 1 ns | 1.0 | 0.575 | 0.884 (ss_125C_L0.9_H0.9) | 0.859 | n/a | n/a | 12 % | PASS |
| duty | 5 % | 5.0 | 2.23 | 3.92 (ss_125C_L0.9_H0.9) | 0.564 | 2.21 | 0.0697 | 22 % | PASS |
| istatic | 10 nA | 10.0 | 0.0416 | 0.46 (ff_27C_L1.1_H1.1) | 0.458 | n/a | n/a | 95 % | PASS |
| energy | 30 pJ | 30.0 | 27.2 | 27.7 (ff_125C_L1_H1) | 26.4 | n/a | n/a | 8 % | PASS |
| toggle_lowvddl | 90 % | (text) | n/a | 100 (ff_125C_L0.8_H0.9) | 100 | 100 | 4.82e-09 | 11 % | PASS |
| startup | 1 us | (text) | n/a | 0.0002 (tt_27C_L1_H1 vddl first, IN hi, 10000 ns ramp) | 0.00016 | n/a | n/a | 100 % | PASS |
| vstress | 100 % | (text) | 103 | 114 (ss_125C_L1.1_H1.1) | 115 | n/a | n/a | -14 % | info (held at sky130_5v only) |
| area_shifter | 250 um^2 | 250.0 | 66.2 | 66.2 (drawn) | n/a | n/a | n/a | 74 % | PASS |
| area_driver | 600 um^2 | 600.0 | 178 | 178 (drawn) | n/a | n/a | n/a | 70 % | PASS |

## Plots

Delay and duty distortion per corner, against temperature (post-extraction):

![corners](sg13g2/split_input_corners.png)

Monte Carlo (mismatch) histograms, post-extraction:

![mc](sg13g2/split_input_mc.png)

## Timing and power views (post-extraction)

Liberty NLDM over input slew 0.1, 0.5, 1.5 ns x load 1, 2, 3 pF.

| corner | file | cell_rise / cell_fall at 0.1 ns, 2 pF (ns) | leakage IN low / high (nW) | IN cap (fF) |
|---|---|---|---|---|
| typical tt_27C_L1_H1 | `split_input.lib` | 1.484 / 1.924 | 0.631 / 0.423 | 29.1 |
| slow ss_125C_L0.9_H0.9 | `split_input_ss_125C_L0p9_H0p9.lib` | 2.375 / 3.152 | 4.46 / 2.02 | 28.1 |
| fast ff_-40C_L1.1_H1.1 | `split_input_ff_m40C_L1p1_H1p1.lib` | 1.053 / 1.288 | 0.924 / 0.393 | 30.5 |

Verilog model `../views/sg13g2/split_input.v`: TPLH 1.484 ns, TPHL 1.924 ns (typical); OUT is x while a supply is off. Testbench: `../views/sg13g2/tb_split_input.v` (Icarus Verilog).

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

- **energy** (Switching energy per cycle at 50 MHz, both rails (ideal C V^2 = 21.8 pJ)): 27.7 pJ at ff_125C_L1_H1 against 30 (8 % margin).
- **toggle_lowvddl** (Correct toggling at 0.8 x nominal VDDL (worst edge's swing, % of VDDH)): 100 % at ff_125C_L0.8_H0.9 against 90 (11 % margin); Monte Carlo worst 100, yield 100 %.
- **trf** (Output rise and fall time 10-90 % (worse edge)): 0.884 ns at ss_125C_L0.9_H0.9 against 1 (12 % margin).
- Information only at this operating point: **vstress** (Device voltage stress, worst device and terminal pair (% of its allowed voltage)) reads 114 % at ss_125C_L1.1_H1.1 against 100; the spec holds it at sky130_5v only (its reason in spec/spec.yaml).
