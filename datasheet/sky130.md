# cross_coupled level shifter + tapered driver on SkyWater SKY130 (130 nm, open PDK, sky130A)

Datasheet written by `python -m zapshift views --kit sky130 --topology cross_coupled --corners full --mc 40` from the sizing record `netlists/sky130/cross_coupled.yaml`. Every figure below comes from that run: post-extraction = Magic C-only extraction of the built layout through the spec's benches.

**Verdict: PASS** against spec/spec.yaml on the extracted block (full corner set, 40-run Monte Carlo on the rows that ask for it).

## Pinout

| pin | direction | LEF use | LEF layer | what |
|---|---|---|---|---|
| IN | input | SIGNAL | met1 | logic input, VDDL domain |
| OUT | output | SIGNAL | met1 | driver output, VDDH domain (sized for the spec's load) |
| VDDL | inout | POWER | met1 | low-side supply |
| VDDH | inout | POWER | met1 | high-side supply |
| VSS | inout | GROUND | met1 | ground (both domains) |

Supplies: VDDL = 1.8 V (low side), VDDH = 3.3 V (high side), common VSS. OUT follows IN (non-inverting).

## Schematic

![schematic](sky130/cross_coupled_schematic.svg)

Drawn by xschem from `../views/sky130/cross_coupled.sch` (kit device symbols); symbol `../views/sky130/cross_coupled.sym`.

## Layout

![layout](sky130/cross_coupled_layout.png)

| part | drawn area (um^2) |
|---|---|
| shifter | 84.1 |
| driver | 254.9 |
| block | 339.0 |
| utilisation | 36 % |

Boundary 27.900 x 12.150 um (LEF SIZE; the top cell's bounding box).

## Spec table

Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the record's netlist (ci corners, no Monte Carlo). Margin is the distance to the limit at the worst point (or the worst MC sample, if worse), relative to the limit.

| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 1.72 | 1.72 (tt_27C_L1_H1) | 1.3 | 1.72 | 0.00682 | 42 % | PASS |
| tpd_worst | 6 ns | 6.0 | 1.72 | 2.56 (ss_125C_L0.9_H0.9) | 1.85 | n/a | n/a | 57 % | PASS |
| trf | 1 ns | 1.0 | 0.674 | 0.955 (ss_125C_L0.9_H0.9) | 0.928 | n/a | n/a | 4 % | PASS |
| duty | 5 % | 5.0 | 0.476 | 1.1 (ss_125C_L0.9_H0.9) | 0.725 | 0.486 | 0.0481 | 78 % | PASS |
| istatic | 10 nA | 10.0 | 0.558 | 6.39 (ff_27C_L1.1_H1.1) | 6.23 | n/a | n/a | 36 % | PASS |
| energy | 30 pJ | 30.0 | 27.3 | 27.8 (ff_125C_L1_H1) | 26.4 | n/a | n/a | 7 % | PASS |
| toggle_lowvddl | 90 % | (text) | n/a | 100 (sf_125C_L0.8_H0.9) | 100 | 100 | 4.84e-09 | 11 % | PASS |
| startup | 1 us | (text) | n/a | 0.00021 (tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp) | 0.0002 | n/a | n/a | 100 % | PASS |
| vstress | 100 % | (text) | 98.3 | 108 (ss_125C_L1.1_H1.1) | 104 | n/a | n/a | -8 % | info (held at sky130_5v only) |
| area_shifter | 250 um^2 | 250.0 | 84.1 | 84.1 (drawn) | n/a | n/a | n/a | 66 % | PASS |
| area_driver | 600 um^2 | 600.0 | 255 | 255 (drawn) | n/a | n/a | n/a | 58 % | PASS |

## Plots

Delay and duty distortion per corner, against temperature (post-extraction):

![corners](sky130/cross_coupled_corners.png)

Monte Carlo (mismatch) histograms, post-extraction:

![mc](sky130/cross_coupled_mc.png)

## Timing and power views (post-extraction)

Liberty NLDM over input slew 0.1, 0.5, 1.5 ns x load 1, 2, 3 pF.

| corner | file | cell_rise / cell_fall at 0.1 ns, 2 pF (ns) | leakage IN low / high (nW) | IN cap (fF) |
|---|---|---|---|---|
| typical tt_27C_L1_H1 | `cross_coupled.lib` | 1.723 / 1.626 | 0.478 / 1.07 | 15.3 |
| slow ss_125C_L0.9_H0.9 | `cross_coupled_ss_125C_L0p9_H0p9.lib` | 2.568 / 2.347 | 3.54 / 21.1 | 15.1 |
| fast ff_-40C_L1.1_H1.1 | `cross_coupled_ff_m40C_L1p1_H1p1.lib` | 1.255 / 1.201 | 0.701 / 0.415 | 15.6 |

Verilog model `../views/sky130/cross_coupled.v`: TPLH 1.723 ns, TPHL 1.626 ns (typical); OUT is x while a supply is off. Testbench: `../views/sky130/tb_cross_coupled.v` (Icarus Verilog).

## How to use it

SPICE (the sized schematic netlist, or the extracted one for sign-off):

```spice
.include netlists/sky130/cross_coupled.spice
X1 in out vddl vddh vss cross_coupled
```

xschem: put `views/sky130` on XSCHEM_LIBRARY_PATH (with the kit's xschemrc) and place `cross_coupled.sym`.

Verilog:

```verilog
cross_coupled u_ls (.IN(in_lv), .OUT(out_hv), .VDDL(vddl), .VDDH(vddh), .VSS(vss));
```

Place and route: `../views/sky130/cross_coupled.lef` (abstract) with `../views/sky130/cross_coupled.lib` (and the corner libraries beside it).

## Known weak points

The rows with the least margin (post-extraction, worst corner or worst Monte Carlo sample):

- **trf** (Output rise and fall time 10-90 % (worse edge)): 0.955 ns at ss_125C_L0.9_H0.9 against 1 (4 % margin).
- **energy** (Switching energy per cycle at 50 MHz, both rails (ideal C V^2 = 21.8 pJ)): 27.8 pJ at ff_125C_L1_H1 against 30 (7 % margin).
- **toggle_lowvddl** (Correct toggling at 0.8 x nominal VDDL (worst edge's swing, % of VDDH)): 100 % at sf_125C_L0.8_H0.9 against 90 (11 % margin); Monte Carlo worst 100, yield 100 %.
- Information only at this operating point: **vstress** (Device voltage stress, worst device and terminal pair (% of its allowed voltage)) reads 108 % at ss_125C_L1.1_H1.1 against 100; the spec holds it at sky130_5v only (its reason in spec/spec.yaml).
