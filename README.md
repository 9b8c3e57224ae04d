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
| views | `zapshift/views.py`, `zapshift/datasheet.py` | for one block (`--kit K --topology T`): xschem symbol + schematic (kit device symbols), LEF abstract of the built layout, behavioural Verilog + Icarus testbench, Liberty NLDM at typical and the two extreme CI corners (post-extraction, `templates/benches/liberty.cir.j2`), all in `views/<kit>/`; `datasheet/<kit>.md` from a pex run of the block |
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

## Views of a block (`python -m zapshift views --kit K --topology T`)

Runs the block's pex step (layout, C-only extraction, benches on both views, `--corners`, `--mc`),
then writes `views/<kit>/` and `datasheet/<kit>.md` (pictures in `datasheet/<kit>/`). Everything is
made from the sizing record, the built GDS and the extracted netlist; nothing names a size.

| file | what | made by |
|---|---|---|
| `<T>.sym`, `<T>.sch` | xschem symbol; schematic with the kit's device symbols (`kits/<kit>.yaml views.xschem`) | the rendered block netlist: one instance per device, nets by label |
| `<T>.lef` | SIZE = the top cell's bounding box (what `Built.areas['block']` measures), pins = the pin-purpose shapes under the pin labels, OBS = the other metal (`views.lef.layers`) | the built GDS |
| `<T>.v`, `tb_<T>.v` | OUT follows IN after the typical post-extraction TPLH/TPHL (0.1 ns slew, spec load); OUT = x while a supply pin is not 1 (power) / 0 (ground) | the typical Liberty table |
| `<T>.lib`, `<T>_<corner>.lib` | NLDM cell_rise/fall, rise/fall_transition over slew 0.1/0.5/1.5 ns x load 0.5/1/1.5 x the spec load; leakage per IN state; IN capacitance | `templates/benches/liberty.cir.j2` on the extracted block at typical, ss/125 C/low and ff/-40 C/high |
| `views.json` | topology, record hash, the figures the views were made from | |

Headless xschem: netlist with `xschem -n -q -x -s --rcfile $PDK_ROOT/<kit>/libs.tech/xschem/xschemrc
--tcl 'set top_is_subckt 1' -o DIR -N FILE <T>.sch` (PDK/PDK_ROOT from the kit); picture with
`xvfb-run -a xschem -q --rcfile ... --command 'xschem zoom_full; xschem print png OUT W H; exit' <T>.sch`
(xschem draws PNG through X: `apt-get install xvfb`; without it the datasheet gets xschem's `-x --svg`).
The layout picture is KLayout's `LayoutView.save_image` with the kit's `.lyp`.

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

## Runs, reports and interrupts (issue 11: no stale PASS)

- **One runner** (`zapshift/tools.py`) starts every external tool (ngspice through spicelib, Magic,
  netgen, KLayout, the kit's `run_drc.py`/`run_lvs.py`) in its own session, keeps its pid in a
  registry, and on a timeout, Ctrl-C or SIGTERM ends the whole process tree and says which pids it
  ended (exit 130 / 143). A missing executable names the kit file and field (`tools.python`, `tools.need`).
- **Clean slate, own folder**: a deck's `.log`/`.raw`/waves are removed before it runs (a run that
  writes no log fails its rows); each `sim` run gets `build/<kit>/<topology>/sim/<run-id>/` (locked
  while in use, the latest 5 kept), so two runs of one block never share a file.
- **Stamped reports** (`zapshift/report.py`): `drc.txt`, `lvs.txt`, `sim.txt` (+ `sim.png`,
  `build/.../sim.json`), `study.md` start with a stamp (sha256 of what was checked: GDS with its
  dates zeroed, record, kit, spec, templates; tool versions; date; commit) and have a sidecar
  `<name>.stamp.json`. A report and its sidecars are replaced together or not at all (a full disk or
  read-only folder is one message, exit 1, old files untouched). A tool failure rewrites DRC/LVS
  reports marked FAILED. The study ranks DRC/LVS from the stamped reports: a stale one is not clean.
  Reports written before stamps existed read as stale.
- **Narrowed study** (`--kit`, `--topology` or `--corners ci`) writes its ranking under
  `build/study/<scope>/`, never `reports/study.md`.
- `ZAPSHIFT_REPORTS` and `ZAPSHIFT_BUILD` move reports/ and build/ (the tests use scratch folders).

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
