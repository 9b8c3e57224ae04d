"""SKY130 layout backend: Magic draws, Magic + KLayout check DRC, netgen checks LVS.

build: the floorplan (sky130_plan.py: one double row, shared rings and wells, the driver beside the
       shifter, the OUT strap over the output stage) becomes a Magic Tcl script
       (templates/magic/sky130_draw.tcl.j2) over Magic-generated device cells; Magic writes .mag
       files and the GDS; klayout.db then adds the driver output terminal markers (GDS 201+), one
       HV implant region over both HV rows, and the shifter's and driver's prBoundary (235/4), which
       tile the block's written extent at the plan's cut. Areas are the cells' bounding boxes.
       Built.extra: 'cells', 'strap' {metal, width, length, rect (um, top cell)}, 'footprint'
       (um^2, sum of the transistors' diffusion boxes), 'utilisation' (footprint / block area),
       'out_devices', 'devices' (device -> generated cell), 'fault'.
drc:   Magic drc(full) on the flattened block (errors per rule from `drc listall why`), the kit's
       KLayout deck (sky130A_mr.drc: feol, beol, offgrid) on the GDS, and the project guard-ring rule.
lvs:   Magic extraction of the flattened block against the block netlist rendered from the same
       record (the simulated netlist, junction terms ad/as/pd/ps left out), compared by netgen with
       the kit's setup.
Planted faults (build(..., fault=NAME)) are listed in FAULTS with the check meant to catch each.
"""
import re
import shutil
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import ZapError, tools
from ..kit import Kit
from ..netlist import render, render_block
from . import Built, Check
from .sky130_devices import IU, cache_dir, run_magic
from .sky130_guard import guard_ring_check
from .sky130_plan import plan, tcl_cells

PARAMS = ("dev_gap", "cut_gap", "out_zone", "rail_width", "fault_well_gap", "fault_width_scale",
          "fault_length_scale")
# Planted faults and the check meant to catch each (tests/test_layout_sky130.py)
FAULTS = {
    "short_out": "LVS: the output NMOS drain (OUT) tied to the VSS rail",
    "open_out": "LVS: the OUT pin cut off the strap between the last stage and the pin",
    "wrong_width": "LVS property: the output NMOS drawn at fault_width_scale x its width",
    "wrong_length": "LVS property: the output NMOS drawn at fault_length_scale x its length",
    "vddh_vddl_short": "LVS: a metal4 jumper from the VDDL bar to the VDDH rail",
    "well_spacing": "DRC nwell.8: the HV n-well pulled to fault_well_gap of the LV n-well",
    "guard_ring_gap": "guard-ring rule: a stretch of the LV island's ring top side left out",
}


def params(kit: Kit) -> dict:
    lay = kit.data.get("layout", {})
    for k in PARAMS:
        if not isinstance(lay.get(k), (int, float)):
            raise ZapError(f"{kit.path}: field 'layout.{k}' should be a number")
    return {k: float(lay[k]) for k in PARAMS}



# ------------------------------------------------------------------------------------------ build
def build(kit: Kit, rec: dict, outdir: Path, fault: str | None = None) -> Built:
    if fault is not None and fault not in FAULTS:
        raise ZapError(f"layout: unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    kit.require_tools(["magic"])
    outdir.mkdir(parents=True, exist_ok=True)
    topo = rec["topology"]
    gds = outdir / f"{topo}.gds"
    gds.unlink(missing_ok=True)
    for old in outdir.glob("*.mag"):        # Magic would load and add to a stale cell
        old.unlink()
    p = plan(kit, rec, params(kit), fault)
    cells = [p["shifter"], p["driver"], p["block"]]
    script = outdir / "draw.tcl"
    render(kit, "magic/sky130_draw.tcl.j2", script, topology=topo, cells=tcl_cells(cells),
           top=topo, outdir=str(outdir), devdir=str(cache_dir()))
    raw = outdir / f"{topo}.magic.gds"
    raw.unlink(missing_ok=True)
    text = run_magic(kit, script, outdir, outdir / "draw.log")
    # Magic writes the GDS as <top>.gds; keep that as the raw file until the markers are in
    if f"ZAPGDS {topo}" not in text or not gds.exists():
        raise ZapError(f"magic: {script} did not write {gds} (see {outdir / 'draw.log'})")
    gds.replace(raw)
    areas = _finish_gds(kit, raw, gds, topo, p)
    util = p["footprint"] / areas["block"]
    return Built(kit.name, topo, gds, topo, areas, outdir,
                 extra={"fault": fault, "cells": {k: p[k].name for k in ("shifter", "driver", "block")},
                        "strap": {k: p["strap"][k] for k in ("metal", "width", "length", "rect")},
                        "strap_required": p["strap"]["required"],
                        "footprint": round(p["footprint"], 3), "utilisation": round(util, 4),
                        "out_devices": p["out_devices"],
                        "devices": {d.name: d.geom.spec.name for d in p["devs"]}})


def _finish_gds(kit: Kit, raw: Path, gds: Path, topo: str, p: dict) -> dict:
    """Terminal markers of the driver output stage on GDS 201+, the block's HV implant, the
    cells' prBoundary, then the drawn areas."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(raw))
    top = ly.cell(topo)
    if top is None:
        raise ZapError(f"{raw}: no top cell '{topo}'")
    dbu = ly.dbu
    scale = IU / dbu
    for term, (layer, dt) in kit["markers"].items():
        if term not in p["block"].marks:
            raise ZapError(f"{kit.path}: markers.{term} names no driver output terminal")
        r = p["block"].marks[term]
        li = ly.layer(layer, dt)
        top.shapes(li).insert(kdb.Box(*(int(round(v * scale)) for v in r)))
    # one HV implant region over both HV rows (Magic writes HVI per cell; where the pieces of
    # neighbouring device cells meet, their union leaves notches below the hvi.2a spacing)
    hl = ly.layer(*kit["layers"]["hvi"])
    for r in p["block"].hvi:
        top.shapes(hl).insert(kdb.Box(*(int(round(v * scale)) for v in r)))
    # prBoundary: the shifter and driver cells tile the block's extent (every layer Magic wrote,
    # implants included), split at the plan's x between them
    bb = top.bbox()
    xc = int(round(p["x_cut"] / dbu))
    bl = ly.layer(*kit["layers"]["prBoundary"])
    for key, box in (("shifter", kdb.Box(bb.left, bb.bottom, xc, bb.top)),
                     ("driver", kdb.Box(xc, bb.bottom, bb.right, bb.top))):
        cell = ly.cell(p[key].name)
        if cell is None:
            raise ZapError(f"{raw}: no cell '{p[key].name}'")
        cell.shapes(bl).clear()
        cell.shapes(bl).insert(box)
        if cell.bbox() != box:
            raise ZapError(f"layout {topo}: cell {cell.name} reaches beyond its boundary {box} ({cell.bbox()})")
    areas = {}
    for key, c in (("shifter", p["shifter"]), ("driver", p["driver"]), ("block", p["block"])):
        cell = ly.cell(c.name)
        if cell is None:
            raise ZapError(f"{raw}: no cell '{c.name}'")
        b = cell.dbbox()
        areas[key] = round(b.width() * b.height(), 2)
    tmp = gds.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(gds)
    raw.unlink()
    return areas


# -------------------------------------------------------------------------------------------- DRC
# Both checks run on the flattened block: Magic loads the saved cells, flattens into <top>_flat
FLAT_TCL = """units internal
drc off
addpath {devdir}
path search +{outdir}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
"""

DRC_TCL = FLAT_TCL + """drc style drc(full)
drc on
drc check
drc catchup
set res [drc listall why]
foreach {{why boxes}} $res {{ puts "ZAPDRC [llength $boxes] $why" }}
puts "ZAPDRCDONE"
quit -noprompt
"""


def magic_drc(kit: Kit, built: Built) -> Check:
    t0 = time.monotonic()
    d = built.outdir
    script = d / "drc.tcl"
    script.write_text(DRC_TCL.format(devdir=cache_dir(), outdir=d, top=built.cell))
    out = run_magic(kit, script, d, d / "magic_drc.log")
    if "ZAPDRCDONE" not in out:
        raise ZapError(f"magic: DRC did not finish (see {d / 'magic_drc.log'})")
    counts = {}
    for m in re.finditer(r"^ZAPDRC (\d+) (.*)$", out, re.M):
        counts[m.group(2).strip()] = counts.get(m.group(2).strip(), 0) + int(m.group(1))
    return Check("Magic drc(full), flattened block", not counts, counts, d / "magic_drc.log",
                 time.monotonic() - t0, f"{sum(counts.values())} errors from 'drc listall why'")


def klayout_drc(kit: Kit, built: Built) -> Check:
    kit.require_tools(["klayout"])
    t0 = time.monotonic()
    d = built.outdir
    rep = d / "klayout_drc.lyrdb"
    rep.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(kit.tool_path("klayout_drc")), "-rd", f"input={built.gds}",
           "-rd", f"top_cell={built.cell}", "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1",
           "-rd", "offgrid=1", "-rd", "thr=2"]
    p = tools.run(cmd, cwd=d, env=kit.env(), timeout=600, source=kit.source("need"), what="klayout sky130A_mr.drc")
    (d / "klayout_drc.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not rep.exists():
        raise ZapError(f"klayout: sky130A_mr.drc failed on {built.gds} (see {d / 'klayout_drc.log'})")
    counts = {}
    root = ET.parse(rep).getroot()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return Check("KLayout sky130A_mr.drc (feol, beol, offgrid; no density)", not counts, counts, rep,
                 time.monotonic() - t0, f"{sum(counts.values())} items in {rep.name}")


def drc(kit: Kit, built: Built) -> list[Check]:
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as ex:
        jobs = [ex.submit(magic_drc, kit, built), ex.submit(klayout_drc, kit, built),
                ex.submit(guard_ring_check, kit, built)]
        return [j.result() for j in jobs]


# -------------------------------------------------------------------------------------------- LVS
EXTRACT_TCL = FLAT_TCL + """extract path {extdir}
extract all
ext2spice lvs
ext2spice -p {extdir} -o {spice}
puts "ZAPEXTDONE"
quit -noprompt
"""


def schematic(kit: Kit, rec: dict) -> str:
    """The block netlist from the record, as netgen compares it: W, L, nf (no junction terms)."""
    text = render_block(kit, rec)
    return re.sub(r"\s+(ad|as|pd|ps)=\S+", "", text)


def lvs(kit: Kit, built: Built, rec: dict) -> Check:
    kit.require_tools(["magic", "netgen"])
    t0 = time.monotonic()
    d = built.outdir
    ext = d / "ext"
    if ext.exists():
        shutil.rmtree(ext)
    ext.mkdir()
    lay = d / f"{built.cell}_layout.spice"
    lay.unlink(missing_ok=True)
    script = d / "extract.tcl"
    script.write_text(EXTRACT_TCL.format(devdir=cache_dir(), outdir=d, top=built.cell, extdir=ext,
                                         spice=lay))
    out = run_magic(kit, script, d, d / "extract.log")
    if "ZAPEXTDONE" not in out or not lay.exists():
        raise ZapError(f"magic: extraction did not write {lay} (see {d / 'extract.log'})")
    sch = d / f"{built.cell}_schematic.spice"
    sch.write_text(schematic(kit, rec))
    rep = d / "netgen_lvs.txt"
    rep.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{lay} {built.cell}_flat", f"{sch} {built.cell}",
           str(kit.tool_path("netgen_setup")), str(rep)]
    p = tools.run(cmd, cwd=d, env=kit.env(), timeout=600, source=kit.source("need"), what="netgen")
    (d / "netgen.log").write_text(p.stdout + p.stderr)
    if not rep.exists():
        raise ZapError(f"netgen: no report {rep} (see {d / 'netgen.log'})")
    return read_netgen(rep, time.monotonic() - t0)


def read_netgen(rep: Path, seconds: float) -> Check:
    """Pass = the top level's final result is a unique match and no property errors were found."""
    text = rep.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    uniquely = bool(finals) and "Circuits match uniquely." in finals[-1]
    props = re.findall(r"^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)", text, re.M)
    prop = "Property errors were found" in text
    counts = {}
    if not uniquely:
        counts["no unique match"] = 1
        for what in ("devices", "nets"):
            m = re.search(rf"Number of {what}:\s*(\d+)[^|\n]*\|\s*Number of {what}:\s*(\d+)", text)
            if m and m.group(1) != m.group(2):
                counts[f"{what}: layout {m.group(1)}, schematic {m.group(2)}"] = 1
    if prop:
        for name, a, b in props or [("?", "?", "?")]:
            key = f"property {name} (layout {a} vs record {b})"
            counts[key] = counts.get(key, 0) + 1
    clean = uniquely and not prop
    detail = (finals[-1].strip() if finals else "no final result") + \
             ("; Property errors were found." if prop else "; no property errors")
    return Check("netgen (sky130A_setup.tcl), flattened block vs record netlist", clean, counts, rep,
                 seconds, detail)
