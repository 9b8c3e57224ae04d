# zapshift-study

Find, by measurement, the smallest level shifter + tapered gate driver that goes on two chips:

| kit | low side | high side | load |
|---|---|---|---|
| IHP SG13G2 | sg13_lv_nmos/pmos at 1.2 V | sg13_hv_nmos/pmos at 3.3 V | 2 pF |
| SKY130 (sky130A) | nfet/pfet_01v8 at 1.8 V | nfet/pfet_g5v0d10v5 at 3.3 V | 2 pF |

Three rival shifters (cross-coupled, Wilson current-mirror, contention-reduced split-input), each
followed by a tapered inverter driver, are held against one spec table, `spec/spec.yaml`.

## Set-up: two commands

```sh
make study    # the main study, with a progress display; installs .venv on first use
make test     # the tests (what CI runs)
```

Needs Python 3.11 and the EDA tools of this machine on PATH (ngspice 45, Magic 8.3, netgen,
KLayout 0.30) with the kits in `$PDK_ROOT` (default `/opt/pdk`: `sky130A`, `ihp-sg13g2`).

Other targets: `make hand`, `make stackup`, `make sim`, `make mc` (`MC_RUNS=1000` by default);
`KIT=sg13g2|sky130` and `TOPOLOGY=cross_coupled|wilson|split_input` narrow any of them.

## The flow, one module per step

```
python -m zapshift <step> [--kit sg13g2|sky130] [--topology cross_coupled|wilson|split_input]
```

| step | module | what it does |
|---|---|---|
| hand | `zapshift/hand.py` | device data measured with ngspice -> contention ratio, taper, stage count, strap width, energy, static current; writes `reports/milestone1.md` |
| stackup | `zapshift/stackup.py` | writes `stackup/<kit>.xml` (IHP openEMS layered schema), reads it back, and holds Rs = 1/(sigma t) against Magic's extraction of a strap drawn between markers on layers 201/202 (10 %) |
| sim | `zapshift/sim.py` | benches (`templates/benches/`) over the spec's corner sets and mismatch Monte Carlo; prints row, corner, measured, limit, brief, margin, PASS/FAIL; `build/<kit>/<topology>/sim.json`, `reports/<kit>/<topology>/sim.txt` + waveform plot |
| layout | `zapshift/layout/` | GDS of the block from its sizing record (SG13G2: klayout.db + SG13_dev PCells; SKY130: Magic Tcl written by Python); driver output terminals marked on layers 201+; prints drawn areas (and, for SG13G2, transistor footprint and utilisation) |
| drc | `zapshift/drc.py` | the kit's full DRC (SG13G2 KLayout deck, no density; SKY130 Magic `drc(full)` + KLayout `sky130A_mr.drc`) and the project's guard-ring rule (`rules/`); `reports/<kit>/<topology>/drc.txt` |
| lvs | `zapshift/lvs.py` | kit LVS (SG13G2 `run_lvs.py --run_mode=deep`; SKY130 netgen) against a netlist from the same record; `reports/<kit>/<topology>/lvs.txt` |
| study | `zapshift/study.py` | all of the above for every kit and topology; `reports/study.md` (ranking) and `reports/study.png` (area versus delay) |

`sim` runs the CI corner set (typical, slow/hot/low, fast/cold/high, slow-N/fast-P/cold/skewed
supplies, fast at 27 C) with the short bench forms and 40-run Monte Carlo by default;
`--corners full` runs every corner of spec/spec.yaml with the full bench forms (the `study`
default). `make mc` runs 1000 mismatch samples (`MC_RUNS=`), reproducible from fixed seeds (10
samples per ngspice process, seed 1000 + chunk). `make bench-sim` times the CI bench set serial
against parallel (`reports/bench_sim.md`).

| where | what |
|---|---|
| `spec/spec.yaml` | the one spec table: `brief` (never edited) beside `limit`, unit, corner condition |
| `kits/<kit>.yaml` | everything kit-specific: models, library lines, corners, layers, metals, tools |
| `templates/` | Jinja2 SPICE templates of the blocks (`blocks/`) and benches; rendered decks run by hand with ngspice |
| `netlists/<kit>/<topology>.yaml` / `.spice` | sizing record and the rendered, sized block (`.subckt <topology> IN OUT VDDL VDDH VSS`) |
| `reports/` | committed short reports |
| `build/<kit>/<topology>/` | everything generated (decks, logs, GDS, DRC/LVS databases); git-ignored |

## Packages

Python 3.11 with the pinned packages of `pyproject.toml` (spicelib, Optuna, numpy, scipy, Jinja2,
PyYAML, matplotlib, klayout, rich, pytest); all are served by the package registry, none replaced.

## Simulation notes

- SG13G2 decks run in a folder holding a copy of the kit's `libs.tech/ngspice/.spiceinit` (OSDI
  models) with `PDK=ihp-sg13g2` set; SKY130 decks use `libs.tech/combined/sky130.lib.spice`
  (loads ~4x faster than `libs.tech/ngspice`; currents differ ~5 %). This study uses the combined one.
- SKY130 corner labels follow measured behaviour: the library's `sf` section gives fast NMOS / slow
  PMOS, so the spec's `sf` (slow N, fast P) maps to the library's `fs` (`kits/sky130.yaml`).
- ngspice runs through spicelib (compatibility mode off; figures measured in `.control` and echoed
  as `ZAP name value` lines, since spicelib's `-r` makes batch ngspice drop `.meas`).

## SG13G2 layout notes

- Floorplan (`zapshift/layout/sg13g2_geom.py`): one NMOS row and one PMOS row across the block,
  facing one routing channel (M2 stubs down/up to M1 tracks); the shifter owns the left part of
  each row, the driver the right part (`shifter`/`driver` areas are their drawn boundaries on
  prBoundary and add up to `block`). The LV island (p+ guard ring round the VDDL n-well, MNI beside
  it) sits in the bottom-left corner. Each PMOS sits as low as the tracks passing over it allow, so
  the block's height is set where the tall output stage meets few tracks.
- OUT strap: the last stage's drains face each other across the channel and the channel between
  them is one Metal1 plate at least `zapshift.hand.strap(kit)["width"]` wide (`Built.extra["strap"]`);
  the OUT pin and marker sit on it. Markers (201-203) are one shape each, on metal of their own net.
- LVS compares against the rendered (simulated) netlist as CDL, same W, L and ng; a size the PCell
  would draw otherwise raises `ZapError`. `Built.extra["utilisation"]` = transistor Activ
  footprint / block area.
- The kit deck's NW.b1 (1.8 um between n-wells of different nets) is net-aware, and its
  connectivity runs through the transistor channels, so it sees VDDH and VDDL as one net: only the
  project's guard-ring rule (GR.c) holds the HV-to-LV well gap; the `well_spacing` fault therefore
  cuts it to 0.5 um (kit NW.b and GR.c both fire).
