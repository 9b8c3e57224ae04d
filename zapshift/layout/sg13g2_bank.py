"""SG13G2 bank: four channels of one block in one cell, their LV islands inside ONE guard ring.

    build_bank(kit, rec, outdir, channels=4, fault=None) -> Built     (via sg13g2_klayout.build_bank)
    bank_netlist(kit, rec, channels=4, cdl=False) -> str               templates/blocks/bank.spice.j2
    bank_area(kit, rec, channels=4, outdir=None) -> dict               bank against channels x block

Floorplan (y up): the channel is the block as sg13g2_geom draws it (island bottom-left), without its
guard ring, pins and markers, mirrored about the centre lines of the ring's left and bottom sides
(x = ax, y = ay) so that the four islands meet in the middle:

    ch0: mirrored in x     | ch1: as drawn            PMOS rows (VDDH bars meet at x = ax)
         ... channel ...   |      ... channel ...
    NMOS row   [island 0 | island 1]   NMOS row        the VSS bar is one bar for both rows
    NMOS row   [island 2 | island 3]   NMOS row        (shared by ch0/ch2 and ch1/ch3)
         ... channel ...   |      ... channel ...
    ch2: rotated 180       | ch3: mirrored in y        PMOS rows

- One closed p+ guard ring (VSS) round the four islands: the outline of their union. It joins the
  four VSS bars; its hole holds the four VDDL n-wells (0.84 um apart, one net) and nothing of the
  HV region (the thick oxide is one region round it: the channels' oxide overlaps across the axes).
- VDDL: the four n-well taps joined in Metal1 inside the ring (an H: one bar per pair, one up the
  middle). VDDH: the two PMOS rows' bars meet at x = ax; a wide Metal3 strap up the middle (a row of
  Via1 + Via2 stacks on each bar) joins the top and bottom rows. VSS: the ring.
- Pins (Metal1 + Metal1.pin + 8/25 label): IN<k>, EN<k> (enable blocks), OUT<k> on channel k's own
  pin shapes; VDDL, VDDH, VSS on channel 0's. Markers: kits/sg13g2.yaml layout.bank.markers, one
  layer per terminal per channel, on the channel's strap plate, VDDH bar and VSS bar at its output.
- Cells: bank_<topology> (top) holds four instances of bank_<topology>_ch (with its _shifter and
  _driver); the LVS netlist (bank_netlist) instantiates the block subckt <topology>, so LVS
  compares flat (the kit's deck flattens cells without a counterpart).
Planted fault: island_outside -- the last channel's island gets a ring of its own, outside the
shared ring (the shared ring holds the other islands) -> guard-ring rule GR.f."""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from .. import ZapError
from ..kit import Kit
from ..netlist import BLOCK_PINS, render, render_block
from . import Built
from . import sg13g2_geom as G

BANK_FAULTS = ("island_outside",)
SHARED = ("VDDL", "VDDH", "VSS")
# channel k -> its placement about the axes (ax, ay): mirrored in x, as drawn, rotated, mirrored in y
_PLACE = ((db.Trans.M90, 1, 0), (db.Trans.R0, 0, 0), (db.Trans.R180, 1, 1), (db.Trans.M0, 0, 1))


def bank_netlist(kit: Kit, rec: dict, channels: int = 4, cdl: bool = False, block: str | None = None) -> str:
    """The bank's netlist from templates/blocks/bank.spice.j2: subckt bank_<topology> with X0..X<n-1>
    of the block subckt, which is included (the rendered block, or its CDL for LVS)."""
    if block is None:
        if cdl:
            from .sg13g2_klayout import cdl_text
            name, pins, devs = G.parse_block(render_block(kit, rec))
            block = cdl_text(name, pins, devs)
        else:
            block = render_block(kit, rec)
    return render(kit, "blocks/bank.spice.j2", rec=rec, block=block.rstrip("\n"),
                  block_pins=BLOCK_PINS[rec["topology"]], channels=channels, shared=list(SHARED))


def bank_pins(text: str, topology: str) -> list[str]:
    """The pins of subckt bank_<topology> in a bank netlist."""
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == f"bank_{topology}":
            return f[2:]
    raise ZapError(f"bank netlist has no subckt bank_{topology}")


def _ring_contacts(ring: db.Region, R: G.Rules) -> list:
    """One row of contacts along every straight piece of a rectilinear ring: rows along the
    horizontal pieces, columns (clear of the rows) along the vertical ones."""
    out = []
    for poly in ring.decompose_trapezoids_to_region().each():
        b = poly.bbox()
        if b.width() >= b.height():
            out += G._contacts_along(b.left + R.cont_act, b.right - R.cont_act, b.center().y, R)
        else:
            out += G._contacts_column(b.center().x, b.bottom + R.cont_sp, b.top - R.cont_sp, R)
    return out


def _build_bank(kit: Kit, rec: dict, outdir: Path, channels: int, fault: str | None) -> Built:
    from .sg13g2_klayout import cdl_text, prepare
    if fault is not None and fault not in BANK_FAULTS:
        raise ZapError(f"unknown bank fault '{fault}' (known: {', '.join(BANK_FAULTS)})")
    if channels not in (2, 4):
        raise ZapError(f"bank of {channels} channels: the SG13G2 bank draws 2 or 4 (islands meeting in the middle)")
    t0 = time.monotonic()
    P = prepare(kit, rec)
    cfg, L, R = P["cfg"], P["L"], P["R"]
    rules = cfg["rules"]
    um = lambda k: int(round(float(rules[k]) * 1000))  # noqa: E731
    for k in ("Via2_size", "M2_pad", "M3_width", "Via_space"):
        if k not in rules:
            raise ZapError(f"{kit.path}: missing field 'layout.rules.{k}'")
    marks = (cfg.get("bank") or {}).get("markers") or {}
    for k in range(channels):
        for term in ("OUT", "VDDH", "VSS"):
            if f"{term}{k}" not in marks:
                raise ZapError(f"{kit.path}: field 'layout.bank.markers' has no '{term}{k}'")
    L = dict(L)
    for need in ("Via2", "Metal3"):
        v = ((cfg.get("bank") or {}).get("layers") or {}).get(need)
        if v is None:
            raise ZapError(f"{kit.path}: field 'layout.bank.layers' has no '{need}'")
        L[need] = tuple(v)
    topo = rec["topology"]
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    blk, facts = G.assemble(ly, P["name"], P["devs"], P["rails"], R, cfg["pcells"], None, cfg["fault_device"],
                            P["sw"], P["inputs"], bank=True)
    cells, ch_areas = G.make_cells(blk, L)
    ch = cells["block"]
    ax, ay = facts["axis"]
    T = [db.Trans(code, 2 * ax * mx, 2 * ay * my) for code, mx, my in _PLACE[:channels]]
    top = ly.create_cell(f"bank_{topo}")
    for t in T:
        top.insert(db.CellInstArray(ch.cell_index(), t))
    lay = lambda k: ly.layer(*L[k])  # noqa: E731

    def add(layer, shape):
        top.shapes(lay(layer)).insert(shape)

    # ---- one closed guard ring round the islands (fault: the last island in a ring of its own)
    islands = [facts["island"].transformed(t) for t in T]
    groups = [islands[:-1], islands[-1:]] if fault == "island_outside" else [islands]
    rw = R.ring
    ring, ring_psd = db.Region(), db.Region()
    for grp in groups:
        outer = db.Region()
        for b in grp:
            outer.insert(b)
        outer.merge()
        ring += outer - outer.sized(-rw)
        ring_psd += outer.sized(R.psd_enc) - outer.sized(-rw - R.psd_enc)
    ring.merge()
    for poly in ring.each():
        add("Activ", poly)
        add("Metal1", poly)
    for poly in ring_psd.merged().each():
        add("pSD", poly)
    for c in _ring_contacts(ring, R):
        add("Cont", c)
    # ---- VDDL: the n-well taps joined in Metal1 inside the ring (an H)
    vts = [facts["vddl_tap"].transformed(t) for t in T]
    linked = list(range(channels - 1 if fault == "island_outside" else channels))
    h = 150
    for a, b in ((0, 1), (2, 3)):
        if a in linked and b in linked:
            add("Metal1", db.Box(vts[a].left, vts[a].bottom, vts[b].right, vts[b].top))
    if channels == 4 and fault != "island_outside":
        add("Metal1", db.Box(ax - h, vts[2].bottom, ax + h, vts[0].top))
    # ---- VDDH: a wide Metal3 strap up the middle, a row of Via1 + Via2 stacks across it on the
    # top and bottom PMOS bars (the far row's supply current crosses here: few vias or a narrow
    # strap show as a VDDH droop on the quiet channels in the crosstalk bench)
    if channels == 4:
        v2, pad, w3, vsp = um("Via2_size"), um("M2_pad"), um("M3_width"), um("Via_space")
        v = max(R.via, v2)
        bars = [db.Box(0, facts["vdd_bar"][0], 1, facts["vdd_bar"][1]).transformed(T[k]) for k in (1, 3)]
        ys = [b.center().y for b in bars]
        end = R.via_end + 10
        n = max(1, (w3 - 2 * end - v) // (v + vsp) + 1)
        span = n * v + (n - 1) * vsp
        x0 = ax - span // 2
        for y in ys:
            for i in range(n):
                x = x0 + i * (v + vsp)
                add("Via1", db.Box(x + (v - R.via) // 2, y - R.via // 2, x + (v + R.via) // 2, y + R.via // 2))
                add("Via2", db.Box(x + (v - v2) // 2, y - v2 // 2, x + (v + v2) // 2, y + v2 // 2))
            add("Metal2", db.Box(x0 - end, y - pad // 2, x0 + span + end, y + pad // 2))
        add("Metal3", db.Box(x0 - end, min(ys) - v // 2 - end, x0 + span + end, max(ys) + v // 2 + end))
    # ---- pins and per-channel markers
    own = [p for p in P["pins"] if p not in SHARED]

    def pin(net, box):
        add("Metal1", box)
        add("Metal1_pin", box)
        c = box.center()
        top.shapes(lay("Metal1_text")).insert(db.Text(net, db.Trans(db.Point(c.x - c.x % 5, c.y - c.y % 5))))

    pb = facts["pin_boxes"]
    for k, t in enumerate(T):
        for net in own:
            pin(f"{net}{k}", pb[net].transformed(t))
        for term, box in facts["marker_boxes"].items():
            top.shapes(ly.layer(*marks[f"{term}{k}"])).insert(box.transformed(t))
    pin("VDDL", pb["VDDL"].transformed(T[0]))
    pin("VDDH", pb["VDDH"].transformed(T[0]))
    pin("VSS", pb["VSS"].transformed(T[0]))
    bbox = top.bbox()
    add("prBoundary", bbox)
    # ---- files
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / (f"bank_{topo}.gds" if fault is None else f"bank_{topo}_{fault}.gds")
    G.save(ly, gds)
    cdl = gds.with_suffix(".cdl")
    text = bank_netlist(kit, rec, channels, block=cdl_text(P["name"], P["pins"], P["devs"]))
    tmp = cdl.with_suffix(".cdl.tmp")
    tmp.write_text(text)
    tmp.replace(cdl)
    pins = bank_pins(text, topo)
    drawn = [f"{n}{k}" for n in own for k in range(channels)] + list(SHARED)
    if pins != drawn:
        raise ZapError(f"bank netlist pins {pins} differ from the drawn pins {drawn}")
    area = bbox.width() * bbox.height() * 1e-6
    foot = facts["footprint_nm2"] * 1e-6 * channels
    areas = {"block": area, "channel": area / channels}
    extra = {"cdl": cdl, "fault": fault, "pins": pins, "channels": channels, "facts": facts,
             "cells": {"bank": top.name, "channel": ch.name, **{p: c.name for p, c in cells.items()}},
             "single": ch_areas["block"], "footprint": foot, "utilisation": foot / area,
             "transforms": [str(t) for t in T]}
    b = Built(kit.name, topo, gds, top.name, areas, outdir, extra=extra)
    b.seconds = time.monotonic() - t0
    return b


def bank_area(kit: Kit, rec: dict, channels: int = 4, outdir: Path | None = None, built: Built | None = None) -> dict:
    """Bank area against `channels` x the single block (the block built alone from the same
    record): {'bank', 'single', 'n_single', 'saved', 'ratio'} in um^2 (saved = n_single - bank)."""
    from .sg13g2_klayout import build, build_bank
    from .. import build_root
    outdir = Path(outdir or (build_root() / kit.name / "bank" / rec["topology"]))
    b = built or build_bank(kit, rec, outdir, channels=channels)
    s = build(kit, rec, outdir / "single")
    n = channels * s.areas["block"]
    return {"bank": b.areas["block"], "single": s.areas["block"], "n_single": n,
            "saved": n - b.areas["block"], "ratio": b.areas["block"] / n, "channels": channels}
