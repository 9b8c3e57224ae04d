# cross_coupled level shifter + tapered driver on SkyWater SKY130 (130 nm, open PDK, sky130A)

Datasheet written by `python -m zapshift views --kit sky130 --topology cross_coupled --corners ci --mc 40` from the sizing record `netlists/sky130/cross_coupled.yaml`. Every figure below comes from that run: post-extraction = Magic C-only extraction of the built layout through the spec's benches.

**Verdict: FAIL** against spec/spec.yaml on the extracted block (ci corner set, 40-run Monte Carlo on the rows that ask for it).

## Pinout

| pin | direction | LEF use | LEF layer | what |
|---|---|---|---|---|
| IN | input | SIGNAL | met2 | logic input, VDDL domain |
| OUT | output | SIGNAL | met2 | driver output, VDDH domain (sized for the spec's load) |
| VDDL | inout | POWER | met1 | low-side supply |
| VDDH | inout | POWER | met1 | high-side supply |
| VSS | inout | GROUND | met1 | ground (both domains) |

Supplies: VDDL = 1.8 V (low side), VDDH = 3.3 V (high side), common VSS. OUT follows IN (non-inverting).

## Schematic

![schematic](sky130/cross_coupled_schematic.png)

Drawn by xschem from `../views/sky130/cross_coupled.sch` (kit device symbols); symbol `../views/sky130/cross_coupled.sym`.

## Layout

![layout](sky130/cross_coupled_layout.png)

| part | drawn area (um^2) |
|---|---|
| shifter | 178.5 |
| driver | 318.0 |
| block | 577.9 |

Boundary 35.825 x 16.130 um (LEF SIZE; the top cell's bounding box).

## Spec table

Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the record's netlist. Margin is the distance to the limit at the worst point (or the worst MC sample, if worse), relative to the limit.

| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tpd_typ | 3 ns | 3.0 | 2.16 | 2.16 (tt_27C_L1_H1) | 1.51 | 2.16 | 0.011 | 27 % | PASS |
| tpd_worst | 6 ns | 6.0 | 2.16 | 3.15 (ss_125C_L0.9_H0.9) | 2.19 | n/a | n/a | 47 % | PASS |
| trf | 1 ns | 1.0 | 0.748 | 1.06 (ss_125C_L0.9_H0.9) | 1.06 | n/a | n/a | -6 % | FAIL |
| duty | 5 % | 5.0 | 5.39 | 7.99 (ss_125C_L0.9_H0.9) | 4.46 | 5.39 | 0.0587 | -60 % | FAIL |
| istatic | 10 nA | 10.0 | 0.473 | 7.16 (ff_27C_L1.1_H1.1) | 7.08 | n/a | n/a | 28 % | PASS |
| energy | 30 pJ | 30.0 | 26.7 | 26.8 (ff_27C_L1_H1) | 25.8 | n/a | n/a | 11 % | PASS |
| toggle_lowvddl | 90 % | (text) | n/a | 100 (ss_125C_L0.8_H0.9) | 100 | 100 | 1.12e-10 | 11 % | PASS |
| startup | 1 us | (text) | n/a | 0.00023 (tt_27C_L1_H1 vddl first, IN hi, 100 ns ramp) | 0.00022 | n/a | n/a | 100 % | PASS |
| area_shifter | 250 um^2 | 250.0 | 178 | 178 (drawn) | n/a | n/a | n/a | 29 % | PASS |
| area_driver | 600 um^2 | 600.0 | 318 | 318 (drawn) | n/a | n/a | n/a | 47 % | PASS |

## Plots

Delay and duty distortion per corner, against temperature (post-extraction):

![corners](sky130/cross_coupled_corners.png)

Output waveform at typical (post-extraction):

![wave](sky130/cross_coupled_wave.png)

Monte Carlo (mismatch) histograms, post-extraction:

![mc](sky130/cross_coupled_mc.png)

## Timing and power views (post-extraction)

Liberty NLDM over input slew 0.1, 0.5, 1.5 ns x load 1, 2, 3 pF.

| corner | file | cell_rise / cell_fall at 0.1 ns, 2 pF (ns) | leakage IN low / high (nW) | IN cap (fF) |
|---|---|---|---|---|
| typical tt_27C_L1_H1 | `cross_coupled.lib` | 1.092 / 2.166 | 0.662 / 0.979 | 15.1 |
| slow ss_125C_L0.9_H0.9 | `cross_coupled_ss_125C_L0p9_H0p9.lib` | 1.563 / 3.159 | 2.94 / 18 | 15.0 |
| fast ff_-40C_L1.1_H1.1 | `cross_coupled_ff_m40C_L1p1_H1p1.lib` | 0.822 / 1.586 | 0.302 / 0.362 | 15.4 |

Verilog model `../views/sky130/cross_coupled.v`: TPLH 1.092 ns, TPHL 2.166 ns (typical); OUT is x while a supply is off. Testbench: `../views/sky130/tb_cross_coupled.v` (Icarus Verilog).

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

- **duty** (Duty distortion at 50 MHz, |duty out - duty in|): 7.99 % at ss_125C_L0.9_H0.9 against 5 (-60 % margin); Monte Carlo worst 5.52, yield 0 %.
- **trf** (Output rise and fall time 10-90 % (worse edge)): 1.06 ns at ss_125C_L0.9_H0.9 against 1 (-6 % margin).
- **energy** (Switching energy per cycle at 50 MHz, both rails (ideal C V^2 = 21.8 pJ)): 26.8 pJ at ff_27C_L1_H1 against 30 (11 % margin).

Failing rows: trf, duty.

Corner coverage: the CI subset (typical and the extremes); the full set is run by `--corners full`.
