"""SKY130 layout backend: Magic draws, Magic + KLayout check DRC, netgen checks LVS.

build: the floorplan (sky130_plan.py: one double row, shared rings and wells, the driver beside the
       shifter, the OUT strap over the output stage, the LV devices -- input inverter, or enable
       gate and inverter -- in one island ring) becomes a Magic Tcl script
       (templates/magic/sky130_draw.tcl.j2) over Magic-generated device cells; Magic writes .mag
       files and the GDS; klayout.db then adds the driver output terminal markers (GDS 201+), one
       HV implant region over both HV rows, and the shifter's and driver's prBoundary (235/4), which
       tile the block's written extent at the plan's cut. Areas are the cells' bounding boxes.
       Built.extra: 'cells', 'pins' (netlist.BLOCK_PINS of the topology), 'strap' {metal, width,
       length, rect (um, top cell)}, 'footprint' (um^2, sum of the transistors' diffusion boxes),
       'utilisation' (footprint / block area), 'out_devices', 'devices' (device -> generated cell),
       'fault'.
build_bank: n channels of one record's block in ONE cell bank_<topology> (see its docstring and
       sky130_plan.py); bank_pins() its pins, bank_netlist() its LVS reference, bank_vs_blocks() /
       bank_area() its area against n x the single block.
drc:   Magic drc(full) on the flattened block (errors per rule from `drc listall why`), the kit's
       KLayout deck (sky130A_mr.drc: feol, beol, offgrid) on the GDS, and the project guard-ring rule
       (in bank mode for a bank: one ring holds every LV island).
lvs:   Magic extraction of the flattened block against the block netlist rendered from the same
       record (the simulated netlist, junction terms ad/as/pd/ps left out), or for a bank against
       bank_netlist(), compared by netgen with the kit's setup.
Planted faults (build(..., fault=NAME)) are listed in FAULTS with the check meant to catch each;
those of a bank (build_bank(..., fault=NAME)) in BANK_FAULTS.
"""
import re
import shutil
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import ZapError, tools
from ..kit import Kit
from ..netlist import BLOCK_PINS, render, render_block
from . import Built, Check
from .sky130_devices import IU, cache_dir, run_magic
from .sky130_guard import guard_ring_check
from .sky130_plan import plan, tcl_cells

PARAMS = ("dev_gap", "cut_gap", "out_zone", "rail_width", "fault_well_gap", "fault_width_scale",
          "fault_length_scale", "bank_gap")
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
# Planted faults of a bank (build_bank(..., fault=NAME)) and the check meant to catch each
BANK_FAULTS = {
    "island_outside": "guard-ring rule (bank mode): channel 0's LV island left outside the shared ring",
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
    topo = rec["topology"]
    p = _draw(kit, rec, outdir, fault, 1)
    util = p["footprint"] / p["areas"]["block"]
    return Built(kit.name, topo, outdir / f"{topo}.gds", topo, p["areas"], outdir,
                 extra={"fault": fault, "cells": {k: p[k].name for k in ("shifter", "driver", "block")},
                        "pins": p["pins"],
                        "strap": {k: p["strap"][k] for k in ("metal", "width", "length", "rect")},
                        "strap_required": p["strap"]["required"],
                        "footprint": round(p["footprint"], 3), "utilisation": round(util, 4),
                        "out_devices": p["out_devices"],
                        "devices": {d.name: d.geom.spec.name for d in p["devs"]}})


def build_bank(kit: Kit, rec: dict, outdir: Path, channels: int = 4, fault: str | None = None) -> Built:
    """A bank of `channels` copies of the record's block in ONE cell `bank_<topology>`: the channels
    side by side on one NMOS row (one p-tap ring) and one PMOS row (one n-well, one n-tap ring) with
    one channel between, VSS and VDDH rails shared; every channel's LV island inside ONE p-tap ring
    at the left (channel k >= 1 reaches its island over metal4 bus lines; the islands' VDDL bars
    share one metal2 track). Pins: bank_pins(topology, channels). Driver output terminal markers per
    channel on the layers of kits/<kit>.yaml `layout.bank_markers` (one list entry per channel).
    Built.cell = 'bank_<topology>'; Built.areas = {'block': bank area}; Built.extra: 'pins',
    'channels', 'straps' (one per channel), 'footprint', 'utilisation', 'out_devices' (per channel),
    'devices', 'fault'. Sign-off as for a block: drc() (the guard-ring rule in bank mode: one
    closed ring holds every LV island) and lvs() (against bank_netlist())."""
    if fault is not None and fault not in BANK_FAULTS:
        raise ZapError(f"layout: unknown bank fault '{fault}' (known: {', '.join(BANK_FAULTS)})")
    if not isinstance(channels, int) or not 2 <= channels <= len(bank_markers(kit)):
        raise ZapError(f"layout: a bank has 2 to {len(bank_markers(kit))} channels "
                       f"({kit.path} layout.bank_markers), asked for {channels!r}")
    topo = rec["topology"]
    p = _draw(kit, rec, outdir, fault, channels)
    cell = p["block"].name
    util = p["footprint"] / p["areas"]["block"]
    return Built(kit.name, topo, outdir / f"{cell}.gds", cell, p["areas"], outdir,
                 extra={"fault": fault, "channels": channels, "pins": p["pins"], "cells": {"block": cell},
                        "straps": [{k: s[k] for k in ("metal", "width", "length", "rect")} for s in p["straps"]],
                        "strap_required": p["strap"]["required"],
                        "footprint": round(p["footprint"], 3), "utilisation": round(util, 4),
                        "out_devices": p["out_by_channel"],
                        "devices": {d.name: d.geom.spec.name for d in p["devs"]}})


def bank_vs_blocks(bank: Built, block: Built) -> dict:
    """The bank's drawn area against n x the single block's (n = the bank's channels), um^2:
    {'channels', 'bank', 'block', 'blocks' (= n x block), 'saved' (= blocks - bank, negative when
    the bank is larger), 'ratio' (= bank / blocks)}."""
    n = bank.extra.get("channels")
    if not n or block.extra.get("channels", 1) != 1 or bank.topology != block.topology:
        raise ZapError(f"layout: bank_vs_blocks wants a bank and a single block of the same topology "
                       f"({bank.cell}, {block.cell})")
    a, b = bank.areas["block"], block.areas["block"]
    return {"channels": n, "bank": a, "block": b, "blocks": round(n * b, 2), "saved": round(n * b - a, 2),
            "ratio": round(a / (n * b), 4)}


def bank_area(kit: Kit, rec: dict, outdir: Path, channels: int = 4) -> dict:
    """Build the record's bank (outdir/bank) and its single block (outdir/block), then
    bank_vs_blocks() of the two: what a report of the bank's area calls."""
    return bank_vs_blocks(build_bank(kit, rec, outdir / "bank", channels), build(kit, rec, outdir / "block"))


def bank_pins(topology: str, channels: int = 4) -> list[str]:
    """The bank's pins in subckt order: IN0..IN<n-1>, (EN0..EN<n-1>,) OUT0..OUT<n-1>, VDDL, VDDH, VSS."""
    base = BLOCK_PINS[topology]
    lv = [n for n in base if n not in ("OUT", "VDDL", "VDDH", "VSS")]
    return [f"{n}{k}" for n in lv for k in range(channels)] + [f"OUT{k}" for k in range(channels)] + \
        ["VDDL", "VDDH", "VSS"]


def bank_markers(kit: Kit) -> list[dict]:
    """Per channel: terminal -> (layer, datatype) of its driver output terminal markers."""
    bm = kit.data.get("layout", {}).get("bank_markers")
    if not isinstance(bm, list) or not bm:
        raise ZapError(f"{kit.path}: field 'layout.bank_markers' should be a list (one mapping per channel)")
    seen = set()
    for k, m in enumerate(bm):
        if not isinstance(m, dict) or set(m) != set(kit["markers"]):
            raise ZapError(f"{kit.path}: field 'layout.bank_markers[{k}]' should map {sorted(kit['markers'])} "
                           f"to [layer, datatype]")
        for t, v in m.items():
            ld = tuple(v) if isinstance(v, list) else None
            if not ld or len(ld) != 2 or ld[0] < 201 or ld in seen:
                raise ZapError(f"{kit.path}: field 'layout.bank_markers[{k}].{t}' should be a [layer, datatype] "
                               f"pair on layer 201+, one layer per terminal per channel (got {v!r})")
            seen.add(ld)
    return [{t: tuple(v) for t, v in m.items()} for m in bm]


def _draw(kit: Kit, rec: dict, outdir: Path, fault: str | None, channels: int) -> dict:
    """Plan, draw with Magic, finish the GDS (markers, HVI, boundaries); the plan with 'areas'."""
    kit.require_tools(["magic"])
    outdir.mkdir(parents=True, exist_ok=True)
    p = plan(kit, rec, params(kit), fault, channels)
    top = p["block"].name
    gds = outdir / f"{top}.gds"
    gds.unlink(missing_ok=True)
    for old in outdir.glob("*.mag"):        # Magic would load and add to a stale cell
        old.unlink()
    cells = [p["block"]] if channels > 1 else [p["shifter"], p["driver"], p["block"]]
    script = outdir / "draw.tcl"
    render(kit, "magic/sky130_draw.tcl.j2", script, topology=rec["topology"], cells=tcl_cells(cells),
           top=top, outdir=str(outdir), devdir=str(cache_dir()))
    raw = outdir / f"{top}.magic.gds"
    raw.unlink(missing_ok=True)
    text = run_magic(kit, script, outdir, outdir / "draw.log")
    # Magic writes the GDS as <top>.gds; keep that as the raw file until the markers are in
    if f"ZAPGDS {top}" not in text or not gds.exists():
        raise ZapError(f"magic: {script} did not write {gds} (see {outdir / 'draw.log'})")
    gds.replace(raw)
    p["areas"] = _finish_gds(kit, raw, gds, top, p)
    return p


def _finish_gds(kit: Kit, raw: Path, gds: Path, topo: str, p: dict) -> dict:
    """Terminal markers of the driver output stage(s) on GDS 201+, the block's HV implant, the
    cells' prBoundary (a block's shifter and driver), then the drawn areas."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(raw))
    top = ly.cell(topo)
    if top is None:
        raise ZapError(f"{raw}: no top cell '{topo}'")
    dbu = ly.dbu
    scale = IU / dbu
    bank = p["channels"] > 1
    marks = p["block"].marks
    layers = ({(k, t): ld for k, m in enumerate(bank_markers(kit)[:p["channels"]]) for t, ld in m.items()}
              if bank else kit["markers"])
    for term, (layer, dt) in layers.items():
        if term not in marks:
            raise ZapError(f"{kit.path}: markers.{term} names no driver output terminal")
        li = ly.layer(layer, dt)
        top.shapes(li).insert(kdb.Box(*(int(round(v * scale)) for v in marks[term])))
    # one HV implant region over both HV rows (Magic writes HVI per cell; where the pieces of
    # neighbouring device cells meet, their union leaves notches below the hvi.2a spacing)
    hl = ly.layer(*kit["layers"]["hvi"])
    for r in p["block"].hvi:
        top.shapes(hl).insert(kdb.Box(*(int(round(v * scale)) for v in r)))
    areas = {}
    if not bank:
        # prBoundary: the shifter and driver cells tile the block's extent (every layer Magic
        # wrote, implants included), split at the plan's x between them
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
        for key in ("shifter", "driver"):
            b = ly.cell(p[key].name).dbbox()
            areas[key] = round(b.width() * b.height(), 2)
    else:
        bl = ly.layer(*kit["layers"]["prBoundary"])
        top.shapes(bl).insert(top.bbox())
    b = top.dbbox()
    areas["block"] = round(b.width() * b.height(), 2)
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


def bank_netlist(kit: Kit, rec: dict, channels: int = 4, junctions: bool = False) -> str:
    """The bank's reference netlist, built from the record: the rendered block subckt
    (`.subckt <topology> <BLOCK_PINS>`, exactly as simulated; junction terms ad/as/pd/ps only with
    junctions=True) followed by

        .subckt bank_<topology> <bank_pins(topology, channels)>
        X0 IN0 [EN0] OUT0 VDDL VDDH VSS <topology>
        ...
        .ends bank_<topology>

    i.e. channel k is instance X<k> of the block with its IN/EN/OUT on IN<k>/EN<k>/OUT<k> and the
    rails shared. netgen flattens the X instances against the flat extracted bank (sign-off: a
    unique match, no property errors)."""
    topo = rec["topology"]
    block = render_block(kit, rec) if junctions else schematic(kit, rec)
    pins = BLOCK_PINS[topo]
    lines = [block.rstrip(), "", f"* bank of {channels} x {topo}: channel k = X<k>, pins IN/EN/OUT -> IN<k>/EN<k>/OUT<k>",
             f".subckt bank_{topo} {' '.join(bank_pins(topo, channels))}"]
    for k in range(channels):
        conn = [n if n in ("VDDL", "VDDH", "VSS") else f"{n}{k}" for n in pins]
        lines.append(f"X{k} {' '.join(conn)} {topo}")
    lines += [f".ends bank_{topo}", ""]
    return "\n".join(lines)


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
    n = built.extra.get("channels", 1)
    sch.write_text(bank_netlist(kit, rec, n) if n > 1 else schematic(kit, rec))
    rep = d / "netgen_lvs.txt"
    rep.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{lay} {built.cell}_flat", f"{sch} {built.cell}",
           str(kit.tool_path("netgen_setup")), str(rep)]
    p = tools.run(cmd, cwd=d, env=kit.env(), timeout=600, source=kit.source("need"), what="netgen")
    (d / "netgen.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:      # netgen exits 0 on a mismatch too: non-zero is a crash, never a verdict
        raise ZapError(f"netgen crashed (exit {p.returncode}) comparing {lay.name} with {sch.name}; see "
                       f"{d / 'netgen.log'} (netgen 1.5.321 crashes on a netlist comment line of ~1300 "
                       "characters, e.g. a long record 'source')")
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
