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

| where | what |
|---|---|
| `spec/spec.yaml` | the one spec table: `brief` (never edited) beside `limit`, unit, corner condition |
| `kits/<kit>.yaml` | everything kit-specific: models, library lines, corners, layers, metals, tools |
| `templates/` | Jinja2 SPICE templates of the blocks (`blocks/`) and benches; rendered decks run by hand with ngspice |
| `netlists/<kit>/<topology>.yaml` / `.spice` | sizing record and the rendered, sized block (`.subckt <topology> IN OUT VDDL VDDH VSS`) |
| `reports/` | committed short reports |
| `build/<kit>/<topology>/` | everything generated (decks, logs, GDS, DRC/LVS databases); git-ignored |

## Simulation notes

- SG13G2 decks run in a folder holding a copy of the kit's `libs.tech/ngspice/.spiceinit` (OSDI
  models) with `PDK=ihp-sg13g2` set; SKY130 decks use `libs.tech/combined/sky130.lib.spice`
  (loads ~4x faster than `libs.tech/ngspice`; currents differ ~5 %). This study uses the combined one.
- SKY130 corner labels follow measured behaviour: the library's `sf` section gives fast NMOS / slow
  PMOS, so the spec's `sf` (slow N, fast P) maps to the library's `fs` (`kits/sky130.yaml`).
- ngspice runs through spicelib (compatibility mode off; figures measured in `.control` and echoed
  as `ZAP name value` lines, since spicelib's `-r` makes batch ngspice drop `.meas`).
