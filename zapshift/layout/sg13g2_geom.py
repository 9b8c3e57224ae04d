"""SG13G2 block geometry in klayout.db: kit PCells for the transistors, hand-drawn ties, guard ring,
wiring, output strap and pins.

Floorplan (y up). One NMOS row and one PMOS row run the whole width of the block and face one
routing channel; the shifter owns the left part of each row, the driver the right part, so the
shifter | driver boundary is a step where the two rows' cuts differ (each cell's drawn boundary is
its part of the block rectangle, on prBoundary; the two add up to the block):

    HV n-well (VDDH), thick oxide        VDDH M1 bar (sources of every PMOS)
    PMOS row:   MP1 MP2 ..  | MPX MPD1 .. MPD(N-1) [ntap]  MPD(N)     each PMOS as low as the
                                                                      tracks over it allow
    channel:    M1 tracks, M2 stubs from every pad/bar      | OUT strap (Metal1 plate)
    NMOS row:   [LV island] MN1 .. | MNX MND1 .. MND(N-1)   MND(N) [ptap]   NMOS on their rail
                VSS M1 bar (sources of every NMOS; the guard ring's bottom side)

- Devices are the kit PCells with every finger as the record says (ng = nf; W/nf and L exactly as
  the rendered netlist, else ZapError). A device is a "macro": its PCell, a poly bar over the finger
  ends on the channel side with one gate contact above its first (rail-side) stripe, and an M1 bar
  joining the channel-side stripes. Rail-side stripes run straight to the row's M1 bar; a device
  with neither terminal on a rail (series PMOS) gets a far-side bar instead, reached by an M2 stub
  across the device. Macros may be mirrored in x.
- Rows are filled left to right: the shifter's HV devices (every order tried, or a fixed sample),
  the dummy and the stages, then the last stage as one column at the right end.
- Channel: every terminal drops one vertical M2 stub (Via1 at both ends) to the M1 track of its
  net. Stub columns are exclusive within a row; an NMOS and a PMOS stub of different nets may share
  a column when the NMOS net's track runs lower (vertical constraint). Each net's track is packed
  over the NMOS skyline beneath it (skyline packing in constraint order, left- or right-edge first;
  the smaller block wins). Each PMOS then sits just above the highest track passing over it, so the
  block's height is set where the tall output stage meets few tracks. The output PMOS's gate net
  may run its track into that PMOS's gate pad, and the output column has an n-well step of its own
  (only the NMOS near it bound it), so a tall shifter NMOS does not raise the output stage.
- OUT strap: the last stage's drains face each other across the channel, and the channel between
  them is one Metal1 plate at least the hand analysis' strap width wide (zapshift.hand.strap); the
  OUT pin and the OUT marker sit on it; the VSS and VDDH markers on the rail bars at the stage.
- LV island, bottom-left corner: a closed p+ guard ring (VSS) round the VDDL n-well, which holds
  the LV PMOS side by side on its VDDL ntap (MPI; an enable gate's MPA1 MPA2 MPI); the LV NMOS
  stand in the NMOS row beside the ring, on the VSS bar, in the NW.b1 gap it leaves (MNI; an enable
  gate's MNA1 MNA2 MNI, the series MNA1 with its far-side bar), tied by the ring; thick oxide and HV
  n-wells keep well_gap from the LV n-well (the thick oxide is an L round the island). Each input
  pin (IN, EN) sits on the gate pad of the first LV NMOS it drives. An enable block's width grows by
  the two extra devices of each row (tried: the NMOS inside the ring under the n-well, which the
  channel's stub columns do not allow to overlap the PMOS; every LV order, < 1 % gain).
- Bank mode (assemble(..., bank=True), sg13g2_bank.py): the same channel without its guard ring,
  pins and markers (returned as facts), the VSS bar starting at the ring's right side, the VDDH
  bar at the ring's centre line (the bank's mirror axis).
- Ties (LU.a / LU.b, tap_reach): the guard ring on the left; tie columns in a row only where its
  devices would otherwise end out of reach (placed lazily, next to the output where the row has
  room), one under the strap where it fits for free; a device too wide for ties at its two ends
  gets a tie segment in the rail bar on its rail side.
All numbers are nm; rule values come from kits/sg13g2.yaml `layout.rules`."""
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import ZapError

# ------------------------------------------------------------------------------------------------
# Kit PCell library: imported once into this process's klayout module (no klayout GUI needed).

_LIB_READY = False


def load_pcells(base) -> None:
    """Register the kit's SG13_dev PCell library (sg13g2_pycell_lib under `base`) in this process
    (about 0.3 s, once)."""
    global _LIB_READY
    if _LIB_READY:
        return
    if not (base / "sg13g2_pycell_lib").is_dir():
        raise ZapError(f"SG13_dev PCell library not found under {base} (kits/sg13g2.yaml layout.pcell_lib, "
                       "$PDK_ROOT)")
    sys.modules.setdefault("pya", db)               # the PCell code imports pya; klayout.db serves
    for p in (base, base / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import contextlib
    import io
    import tempfile
    # the library preprocesses its PCell sources into fixed names under tempfile.gettempdir():
    # a private directory keeps parallel builds (optimiser, tests) from racing on them
    old = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="zapshift_pcells_") as tmp, \
            contextlib.redirect_stdout(io.StringIO()):
        tempfile.tempdir = tmp
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers library SG13_dev)
        finally:
            tempfile.tempdir = old
    if db.Library.library_by_name("SG13_dev") is None:
        raise ZapError(f"{base}: importing sg13g2_pycell_lib did not register library SG13_dev")
    _LIB_READY = True


# ------------------------------------------------------------------------------------------------
# Devices from the rendered block netlist (the single source of connectivity and sizes).

_XLINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # total width, um, as the netlist says
    l: float
    nf: int
    text: dict = field(default_factory=dict)   # the netlist's own w/l strings


def _um(v: str) -> float:
    v = v.strip()
    if v.endswith("u"):
        return float(v[:-1])
    return float(v) * 1e6 if float(v) < 1e-3 else float(v)


def parse_block(text: str) -> tuple[str, list[str], list[Dev]]:
    """(subckt name, pins, devices) of a rendered block netlist."""
    name, pins, devs = None, [], []
    for ln in text.splitlines():
        ln = ln.strip()
        if ln.lower().startswith(".subckt"):
            f = ln.split()
            name, pins = f[1], f[2:]
            continue
        m = _XLINE.match(ln)
        if not m:
            continue
        params = dict(kv.split("=", 1) for kv in m.group(7).split() if "=" in kv)
        devs.append(Dev(m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6),
                        _um(params["w"]), _um(params["l"]), int(params.get("ng", params.get("nf", 1))),
                        {"w": params["w"], "l": params["l"]}))
    if name is None or not devs:
        raise ZapError("rendered block netlist has no .subckt with devices")
    return name, pins, devs


def nm(x_um: float, grid: int = 5) -> int:
    """um -> nm, which must be on the grid (records are on the drawable grid)."""
    v = x_um * 1000.0
    r = int(round(v / grid)) * grid
    if abs(v - r) > 1e-3:
        raise ZapError(f"{x_um} um is off the {grid} nm drawing grid")
    return r


# ------------------------------------------------------------------------------------------------
# Geometry helpers

def B(x0, y0, x1, y1) -> db.Box:
    return db.Box(int(round(min(x0, x1))), int(round(min(y0, y1))), int(round(max(x0, x1))), int(round(max(y0, y1))))


def up5(v: int) -> int:
    return v + (-v) % 5


class Rules:
    """Rule values (nm) from kits/sg13g2.yaml layout.rules, with the derived drawing constants."""

    def __init__(self, r: dict):
        def n(k):
            if k not in r:
                raise ZapError(f"kits/sg13g2.yaml: missing field 'layout.rules.{k}'")
            return int(round(float(r[k]) * 1000))
        self.grid = n("grid")
        self.m1_sp = n("M1_space")
        self.m1_sp_min = n("M1_space_min")
        self.m2_sp = n("M2_space")
        self.m2_area = float(r["M2_min_area"]) * 1e6 if "M2_min_area" in r else n("M2_min_area")
        self.stub_w = n("stub_width")
        self.track_w = n("track_width")
        self.via = n("Via1_size")
        self.via_end = n("via_endcap")
        self.cont = n("Cont_size")
        self.cont_sp = n("Cont_space")
        self.cont_act = n("Cont_Activ_enc")
        self.poly_cont = n("GatPoly_Cont_enc")
        self.cont_poly_act = n("Cont_poly_Activ")
        self.m1_end = n("M1_Cont_endcap")
        self.pad_w = n("pad_width")
        self.pad_h = n("pad_height")
        self.bar = n("bar_width")
        self.bar_gap = n("bar_gap")
        self.dev_gap = n("device_gap")
        self.rail = n("rail_width")
        self.tap = n("tap_width")
        self.ring = n("ring_width")
        self.psd_enc = n("pSD_tap_enc")
        self.psd_nplus = n("pSD_nplus_space")
        self.psd_ngate_lv = n("pSD_NFET_gate_lv")
        self.psd_ngate_hv = n("pSD_NFET_gate_hv")
        self.psd_pgate_lv = n("pSD_PFET_gate_lv")
        self.psd_pgate_hv = n("pSD_PFET_gate_hv")
        self.psd_pside = n("pSD_PFET_side")
        self.psd_ntap = n("pSD_ntap_space")
        self.nw_enc_hv = n("NW_enc_hv")
        self.nw_enc_lv = n("NW_enc_lv")
        self.nw_tap_lv = n("NW_tap_lv")
        self.tgo_act = n("TGO_Activ_enc")
        self.tgo_gate = n("TGO_gate_space")
        self.well_gap = n("well_gap")
        self.tap_reach = n("tap_reach")
        # derived
        self.v_half = self.via // 2                               # 95
        self.v_ext = self.v_half + self.via_end                   # via centre to M1/M2 line end: 145
        self.pitch = up5(self.stub_w + self.m2_sp)                # M2 stub columns: 410
        self.tpitch = self.track_w + self.m1_sp_min               # M1 tracks: 400
        self.stub_min = up5(int(math.ceil(self.m2_area / self.stub_w)))   # M2.d as a stub length
        self.via_in = self.v_half + 15                            # via centre to the end of a bar's stub range


LAYERS = {}   # name -> (layer, datatype); filled from the kit


# ------------------------------------------------------------------------------------------------
# Device macro (local coordinates: Activ from (0, 0), channel side up)

@dataclass
class Term:
    net: str
    lo: int           # range of the via centre, local x
    hi: int
    y: int            # via centre, local y
    kind: str         # 'g' gate pad, 'd' channel-side bar, 'f' far-side bar


@dataclass
class Macro:
    dev: Dev
    cell: db.Cell
    hv: bool
    pmos: bool
    kind: str                 # 'rail' (even stripes on the rail), 'both', 'series'
    act: db.Box               # Activ bbox (local)
    shapes: list              # (layer key, Box) local
    terms: list
    rail_stripes: list        # boxes run to the row's rail bar
    chan_stripes: list        # channel-side stripes (the drains of a driver stage)
    rail_gap: int             # Activ edge (rail side) to the rail bar
    zone: int                 # channel-side extent beyond the Activ edge (pads, bars)
    x0: int                   # x extent of everything the macro draws
    x1: int
    wf: int
    l: int
    bars: dict = field(default_factory=dict)
    mx: bool = False
    tie: bool = False         # too wide for tap columns: a tie segment in the rail bar on its rail side


def make_macro(ly: db.Layout, dev: Dev, rail: str, R: Rules, pcells: dict, wf: int, l: int) -> Macro:
    """One transistor in channel-up orientation: PCell + poly bar/gate contact + terminal bars.
    Raises ZapError unless the PCell draws exactly nf fingers of wf x l (nm)."""
    pname = pcells.get(dev.model)
    if pname is None:
        raise ZapError(f"kits/sg13g2.yaml layout.pcells: no PCell for model {dev.model} ({dev.name})")
    params = {"w": f"{wf * dev.nf / 1000:.4f}u", "l": f"{l / 1000:.4f}u", "ng": str(dev.nf)}
    cell = ly.create_cell(pname, "SG13_dev", params)
    if cell is None:
        raise ZapError(f"SG13_dev PCell {pname} refused {params} ({dev.name})")
    L = lambda k: ly.layer(*LAYERS[k])  # noqa: E731
    act_r = db.Region(cell.begin_shapes_rec(L("Activ"))).merged()
    poly_r = db.Region(cell.begin_shapes_rec(L("GatPoly"))).merged()
    act = act_r.bbox()
    gates = sorted(((poly_r & act_r).merged().each()), key=lambda p: p.bbox().left)
    drawn = [(g.bbox().width(), g.bbox().height()) for g in gates]
    if len(gates) != dev.nf or any(g.num_points() != 4 or (gl, gw) != (l, wf) for g, (gl, gw) in zip(gates, drawn)):
        raise ZapError(f"{dev.name}: PCell {pname} {params} draws gates {drawn[:4]}{'...' if len(drawn) > 4 else ''} "
                       f"(L, W nm), not {dev.nf} x ({l}, {wf}); the layout would not be the netlist")
    stripes = sorted((p.bbox() for p in db.Region(cell.begin_shapes_rec(L("Metal1"))).merged().each()),
                     key=lambda b: b.left)
    polys = sorted((p.bbox() for p in poly_r.each()), key=lambda b: b.left)
    if len(stripes) != dev.nf + 1 or len(polys) != dev.nf:
        raise ZapError(f"PCell {pname} {params}: expected {dev.nf + 1} S/D stripes and {dev.nf} gates, "
                       f"got {len(stripes)} and {len(polys)} ({dev.name})")
    conts = db.Region(cell.begin_shapes_rec(L("Cont")))
    if any(not conts.interacting(db.Region(st)).count() for st in stripes):
        raise ZapError(f"PCell {pname} {params} drew an S/D stripe without contacts ({dev.name})")
    if act.left != 0 or act.bottom != 0:
        raise ZapError(f"PCell {pname} {params}: Activ does not start at the origin ({dev.name})")
    if dev.g == rail:
        raise ZapError(f"{dev.name}: gate on the row rail {rail} is not supported by the generator")
    # even stripes: the rail (or far) side; odd stripes: the channel side. A MOS is symmetric, so
    # S and D swap freely to put a rail terminal on the even stripes.
    ev, od = dev.s, dev.d
    if od == rail and ev != rail:
        ev, od = od, ev
    kind = "both" if ev == rail and od == rail else ("rail" if ev == rail else "series")
    even, odd = stripes[0::2], stripes[1::2]
    H = act.top
    shapes, terms, bars = [], [], {}
    # gate: pad over a contact on the poly bar, above the first stripe (a rail or far-side stripe)
    xc = stripes[0].center().x
    st_top = max(st.top for st in stripes)
    pad_y0 = max(st_top + R.m1_sp_min, H + R.cont_poly_act - (R.pad_h - R.cont) // 2)
    pad = B(xc - R.pad_w // 2, pad_y0, xc + R.pad_w // 2, pad_y0 + R.pad_h)
    cy = pad.center().y
    cont = B(xc - R.cont // 2, cy - R.cont // 2, xc + R.cont // 2, cy + R.cont // 2)
    py1 = min(p.top for p in polys)
    pbar = B(min(cont.left - R.poly_cont, polys[0].left), min(py1 - 20, cont.bottom - R.poly_cont),
             polys[-1].right, cont.top + R.poly_cont)
    shapes += [("GatPoly", pbar), ("Cont", cont), ("Metal1", pad)]
    terms.append(Term(dev.g, xc, xc, cy, "g"))
    bars["g"] = pad
    zone = pad.top - H
    chan = []
    if kind in ("rail", "series"):
        y0 = max(st.top for st in even) + R.bar_gap
        bar = B(pad.right + R.m1_sp, y0, odd[-1].right, y0 + R.bar)
        if bar.width() < R.via + 2 * 15:
            raise ZapError(f"{dev.name}: no room for a via on the drain bar")
        shapes.append(("Metal1", bar))
        for st in odd:
            shapes.append(("Metal1", B(st.left, st.top - 10, st.right, y0 + 10)))
        terms.append(Term(od, bar.left + R.via_in, bar.right - R.via_in, bar.center().y, "d"))
        bars["d"] = bar
        chan = list(odd)
        zone = max(zone, bar.top - H)
    x1 = act.right
    rail_gap = R.bar_gap
    if kind == "series":
        y1 = min(st.bottom for st in odd) - R.bar_gap
        # wide enough for its own via one stub pitch right of anywhere on the drain bar
        right = max(stripes[-1].right, bars["d"].right + R.pitch)
        fb = B(stripes[0].left, y1 - R.bar, right, y1)
        shapes.append(("Metal1", fb))
        for st in even:
            shapes.append(("Metal1", B(st.left, y1 - 10, st.right, st.bottom + 10)))
        terms.append(Term(ev, fb.left + R.via_in, fb.right - R.via_in, fb.center().y, "f"))
        bars["f"] = fb
        x1 = max(x1, fb.right)
        rail_gap = R.bar_gap + R.bar + R.m1_sp
    rails = {"rail": list(even), "both": list(stripes), "series": []}[kind]
    return Macro(dev, cell, dev.model.startswith("sg13_hv"), "pmos" in dev.model, kind, act, shapes, terms,
                 rails, chan, rail_gap, zone, min(act.left, pbar.left, pad.left), x1, wf, l, bars)


def mirror_macro(m: Macro) -> Macro:
    """The same macro mirrored in x (x -> -x): gate pad at the right end."""
    t = db.Trans(db.Trans.M90, 0, 0)
    f = lambda b: b.transformed(t)  # noqa: E731
    return Macro(m.dev, m.cell, m.hv, m.pmos, m.kind, f(m.act), [(ly, f(b)) for ly, b in m.shapes],
                 [Term(x.net, -x.hi, -x.lo, x.y, x.kind) for x in m.terms],
                 [f(b) for b in m.rail_stripes], [f(b) for b in m.chan_stripes], m.rail_gap, m.zone,
                 -m.x1, -m.x0, m.wf, m.l, {k: f(b) for k, b in m.bars.items()}, not m.mx, m.tie)


# ------------------------------------------------------------------------------------------------
# Placement

@dataclass
class Placed:
    m: Macro
    row: str          # 'n': channel side up; 'p': mirrored in y, channel side down
    x: int            # x offset of the macro origin
    ty: int = 0       # y offset
    part: str = ""

    def tr(self) -> db.Trans:
        return db.Trans(db.Trans.M0, self.x, self.ty) if self.row == "p" else db.Trans(0, False, self.x, self.ty)

    def gy(self, y):
        return self.ty - y if self.row == "p" else self.ty + y

    def gbox(self, b: db.Box) -> db.Box:
        return b.transformed(self.tr())

    @property
    def left(self):
        return self.x + self.m.act.left

    @property
    def right(self):
        return self.x + self.m.act.right


@dataclass
class Tap:
    kind: str         # 'p' (substrate tie in the NMOS row) or 'n' (n-well tie in the PMOS row)
    x: int            # Activ left
    part: str
    y0: int = 0       # Activ bottom / top (set with the rows' heights)
    y1: int = 0

    def right(self, R):
        return self.x + R.tap


DRIVER_DEV = re.compile(r"M[NP]D\d+|M[NP]X")
PTAP_H = 450                  # substrate tie columns: 0.30 x 0.45 um Activ (Act.d 0.122 um^2) ...
PTAP_PSD_X, PTAP_PSD_Y = 70, 100   # ... in 0.44 x 0.65 um pSD (pSD.k 0.25 um^2; pSD.d 0.18 to N+ 0.25 away)


class Conflict(Exception):
    def __init__(self, key, amount, own=False):
        super().__init__(f"{key} {amount}")
        self.key, self.amount, self.own = key, amount, own   # own: the macro's terminals clash among themselves


class Block:
    """Collects shapes in block coordinates: per device part ('shifter'/'driver'), 'shared' (split
    between the two cells by their drawn boundaries), 'block' (top cell) and writes the GDS."""

    def __init__(self, ly: db.Layout, names: dict):
        self.ly = ly
        self.names = names                # part -> cell name
        self.shapes = {}                  # (part, layer) -> list of Box/Polygon
        self.texts = []                   # (part, layer, text, Point)
        self.insts = []                   # (part, cell, Trans)
        self.boundary = {}                # part -> Region (drawn boundary)

    def add(self, part: str, layer: str, box):
        if isinstance(box, db.Box) and (box.empty() or box.width() <= 0 or box.height() <= 0):
            return
        self.shapes.setdefault((part, layer), []).append(box)

    def text(self, part, layer, s, pt):
        self.texts.append((part, layer, s, pt))


def _contact_starts(a0, a1, R: Rules) -> list[int]:
    """Lower edges of the contacts centred between a0 and a1 (pitch cont + space, 5 nm grid)."""
    p = R.cont + R.cont_sp + 20
    n = max(1, (a1 - a0 - R.cont) // p + 1)
    start = a0 + (a1 - a0 - ((n - 1) * p + R.cont)) // 2
    start -= start % 5
    return [start + i * p for i in range(n)]


def _contacts_along(x0, x1, yc, R: Rules):
    return [B(x, yc - R.cont // 2, x + R.cont, yc + R.cont // 2) for x in _contact_starts(x0, x1, R)]


def _contacts_column(xc, y0, y1, R: Rules):
    return [B(xc - R.cont // 2, y, xc + R.cont // 2, y + R.cont) for y in _contact_starts(y0, y1, R)]


def assemble(ly: db.Layout, topology: str, devs: list[Dev], rails: dict, R: Rules, pcells: dict,
             fault: str | None, fault_dev: str, strap_w: int, inputs=("IN",), bank: bool = False,
             ) -> tuple[Block, dict]:
    """Place, wire and collect the whole block. Returns the Block and a dict of facts.
    bank=True draws one channel of a bank (sg13g2_bank.py): no guard ring, pins or markers (the
    bank draws them, from facts['pin_boxes'] and facts['marker_boxes']), the VSS bar starting at
    the ring's right side and the VDDH bar at the mirror axis (x = ring centre line)."""
    base = f"bank_{topology}_ch" if bank else topology
    names = {"shifter": f"{base}_shifter", "driver": f"{base}_driver", "block": base}
    blk = Block(ly, names)
    vss, vddh, vddl = rails["VSS"], rails["VDDH"], rails["VDDL"]
    driver = [d for d in devs if DRIVER_DEV.fullmatch(d.name)]
    shifter = [d for d in devs if d not in driver]
    lv = [d for d in shifter if not d.model.startswith("sg13_hv")]
    hv_sh = [d for d in shifter if d.model.startswith("sg13_hv")]
    nstages = sum(1 for d in driver if re.fullmatch(r"MND\d+", d.name))
    byname = {d.name: d for d in devs}
    if nstages < 1 or any(f"M{s}D{k}" not in byname for s in "NP" for k in range(1, nstages + 1)):
        raise ZapError(f"{topology}: the driver needs stages MND1/MPD1 .. MND{nstages}/MPD{nstages}")

    def rail_of(d: Dev):
        if "pmos" in d.model:
            return vddh if d.model.startswith("sg13_hv") else vddl
        return vss

    for d in devs:
        if d.b != rail_of(d):
            raise ZapError(f"{d.name}: body on {d.b}, the generator ties {d.model} bodies to {rail_of(d)}")
    nmos = lambda ds: [d for d in ds if "nmos" in d.model]  # noqa: E731
    pmos = lambda ds: [d for d in ds if "pmos" in d.model]  # noqa: E731
    lv_n, lv_p = nmos(lv), pmos(lv)
    if not lv_n or not lv_p:
        raise ZapError("the LV island expects LV NMOS and LV PMOS devices (the input inverter or enable gate)")
    for d in lv_p:
        if vddl not in (d.s, d.d):
            raise ZapError(f"{d.name}: an LV PMOS of the island needs a terminal on {vddl} (its n-well tap)")
    lv_pnames = {d.name for d in lv_p}

    # drawn sizes: exactly the netlist's (records are on the drawable grid); faults redraw one device
    def size_of(d: Dev):
        try:
            w, l = nm(d.w), nm(d.l)
        except ZapError:
            raise ZapError(f"{d.name}: w={d.text['w']} l={d.text['l']} is off the 5 nm drawing grid") from None
        if w % d.nf:
            raise ZapError(f"{d.name}: w={d.text['w']} / ng={d.nf} is not a whole number of nm per finger")
        wf = w // d.nf
        if wf % R.grid:
            raise ZapError(f"{d.name}: finger width {wf} nm is off the {R.grid} nm grid")
        if d.name == fault_dev and fault == "wrong_width":
            wf = int(wf * 0.8) // 10 * 10
        if d.name == fault_dev and fault == "wrong_length":
            l = up5(int(l * 1.25))
        return wf, l

    macros = {d.name: make_macro(ly, d, rail_of(d), R, pcells, *size_of(d)) for d in devs}
    out_n, out_p = f"MND{nstages}", f"MPD{nstages}"
    for o in (out_n, out_p):
        if macros[o].kind != "rail" or not macros[o].chan_stripes:
            raise ZapError(f"{o}: the output stage needs its drain on the channel side")
    # LU.a / LU.b: a device too wide for the tap columns at its two ends gets a tie segment in the
    # rail bar on its rail side (p+ under the VSS bar, n+ under the VDDH bar)
    for d in devs:
        m = macros[d.name]
        if d.name not in lv_pnames and m.act.width() > 2 * (R.tap_reach - R.dev_gap):
            m.tie = True
            if "nmos" in d.model:
                gate = R.psd_ngate_hv if m.hv else R.psd_ngate_lv
                m.rail_gap = max(m.rail_gap, gate + R.psd_enc)
            else:
                m.rail_gap = max(m.rail_gap, R.psd_pgate_hv + R.psd_ntap + 20)
    part_of = {d.name: ("driver" if d in driver else "shifter") for d in devs}
    cols = ([("MNX", "MPX")] if "MNX" in byname else []) + [(f"MND{k}", f"MPD{k}") for k in range(1, nstages)]
    sh_n0 = [d.name for d in nmos(hv_sh)]
    sh_p0 = [d.name for d in pmos(hv_sh)]

    def variant(mode: str, sh_n: list, sh_p: list, tries: int):
        """Place (the shifter's HV devices in the orders given), route (track packing `mode`:
        'left' or 'right' edge first) and place in y."""
        n_items = list(sh_n) + [c[0] for c in cols]
        p_items = list(sh_p) + [c[1] for c in cols]
        extra = {}        # name (or 'out') -> extra left gap from conflict resolution
        flipped = set()
        noflip = set()
        owns = {}
        mirrored = {}

        def M(name):
            if name not in flipped:
                return macros[name]
            if name not in mirrored:
                mirrored[name] = mirror_macro(macros[name])
            return mirrored[name]

        # ---------------- island (x only; its heights follow once the rows are known)
        def island_x():
            """The LV PMOS side by side in the VDDL n-well inside the ring, the LV NMOS in a row
            beside it (in the NW.b1 gap), then the thick oxide."""
            I = {"lvx": {}}
            I["rx0"] = R.psd_enc
            I["nw_x0"] = I["rx0"] + R.ring + R.nw_tap_lv
            cur, right, x1 = I["nw_x0"] + R.nw_enc_lv, 0, 0
            for k, d in enumerate(lv_p):
                m = M(d.name)
                x = up5((cur - m.act.left if k == 0 else cur - m.x0) + extra.get(d.name, 0))
                I["lvx"][d.name] = x
                right, x1 = x + m.act.right, x + m.x1
                cur = max(x + m.x1, right) + R.dev_gap
            I["nw_x1"] = up5(max(right + R.nw_enc_lv, x1 + R.m1_sp - R.nw_tap_lv,
                                 I["nw_x0"] + R.tap + 2 * R.nw_tap_lv))
            I["rx1"] = I["nw_x1"] + R.nw_tap_lv + R.ring
            for k, d in enumerate(lv_n):
                m = M(d.name)
                if k == 0:
                    x = I["rx1"] + R.psd_enc + R.psd_nplus - m.act.left + extra.get(d.name, 0)
                    x = up5(max(x, I["rx1"] + R.psd_enc + R.psd_ngate_lv - 340 - m.act.left))
                else:
                    x = up5(cur - m.x0 + extra.get(d.name, 0))
                I["lvx"][d.name] = x
                right, x1 = x + m.act.right, x + m.x1
                cur = x + m.x1 + R.dev_gap
            I["x_tgo"] = up5(max(I["nw_x1"] + R.well_gap, right + R.tgo_act, x1 + R.m1_sp))
            return I

        # ---------------- x placement of both rows
        def place_x():
            pl, taps = {}, []
            I = island_x()
            for d in lv_n + lv_p:
                pl[d.name] = Placed(M(d.name), "n", I["lvx"][d.name], part="shifter")

            def run(items, row, start, last_tap, tapkind):
                """Place a row left to right. LU ties go in lazily: a device out of reach of the
                last tie on its left waits for one on its right, unless that one would come too
                late for the leftmost device still waiting (then a tie goes in before it).
                Returns (next x, right edge of the last tie, leftmost Activ still waiting)."""
                cur, pend = start, None
                for name in items:
                    m = M(name)
                    x = up5(cur - m.x0 + extra.get(name, 0))
                    if x + m.act.right - last_tap > R.tap_reach:
                        p0 = x + m.act.left if pend is None else pend
                        if x + m.x1 + R.dev_gap - p0 > R.tap_reach:          # a tie before it
                            taps.append(Tap(tapkind, cur, part_of[name]))
                            last_tap = cur + R.tap
                            cur = last_tap + R.dev_gap
                            x = up5(cur - m.x0 + extra.get(name, 0))
                            pend = None if x + m.act.right - last_tap <= R.tap_reach else x + m.act.left
                        else:
                            pend = p0
                    pl[name] = Placed(m, row, x, part=part_of[name])
                    cur = x + m.x1 + R.dev_gap
                return cur, last_tap, pend

            # NMOS row: HV devices start inside the thick oxide, clear of the island (the guard
            # ring ties the substrate on the left); PMOS row from the n-well's edge
            cur_n, tap_n, pend_n = run(n_items, "n", I["x_tgo"] + R.tgo_act, I["rx1"], "p")
            cur_p, tap_p, pend_p = run(p_items, "p", R.nw_enc_hv, -10 ** 9, "n")
            mn, mp = M(out_n), M(out_p)
            # the last stage: a tie right of it where one fits under the strap for free; ties on
            # its left for devices still waiting and for the output device itself when needed
            # (next to it where the row has room); a tie right of it in any case when it is wider
            # than the reach
            def out_ties(k, cur, last, pend, m, x_out):
                enc = R.tgo_act if k == "p" else R.nw_enc_hv
                pw = max(strap_w + 515, mn.chan_stripes[-1].right, mp.chan_stripes[-1].right)
                right = x_out + m.act.width()
                tx = right + R.dev_gap
                free = tx + R.tap + enc <= x_out + pw and (k == "n" or m.act.height() >= PTAP_H + R.m1_sp)
                before = []
                if pend is not None and not (free and tx - pend <= R.tap_reach):
                    before.append(cur)
                    last, cur = cur + R.tap, cur + R.tap + R.dev_gap
                post = free
                if not free and right - last > R.tap_reach:
                    tb = max(cur, x_out - R.dev_gap - R.tap)
                    before.append(tb)
                    last, cur = tb + R.tap, tb + R.tap + R.dev_gap
                    post = right - last > R.tap_reach
                return before, post, cur

            x_out = up5(max(cur_n, cur_p) + extra.get("out", 0))
            for _ in range(10):
                tn = out_ties("p", cur_n, tap_n, pend_n, mn, x_out)
                tp = out_ties("n", cur_p, tap_p, pend_p, mp, x_out)
                x2 = up5(max(tn[2], tp[2]) + extra.get("out", 0))
                if x2 <= x_out:
                    break
                x_out = x2
            else:
                raise ZapError(f"{topology}: the ties before the output stage did not settle")
            for k, (before, post_, _c) in (("p", tn), ("n", tp)):
                for tx_ in before:
                    taps.append(Tap(k, tx_, "driver"))
            post = {"p": tn[1], "n": tp[1]}
            pl[out_n] = Placed(mn, "n", x_out - mn.act.left, part="driver")
            pl[out_p] = Placed(mp, "p", x_out - mp.act.left, part="driver")
            # the strap plate: from clear of the gate pads (and the gate net's track end) to the right
            pad_r = max(pl[out_n].x + mn.bars["g"].right, pl[out_p].x + mp.bars["g"].right)
            gx = pl[out_n].x + mn.terms[0].lo
            plate_x0 = up5(max(pad_r + R.m1_sp, gx + R.v_ext + R.m1_sp))
            plate_x1 = up5(max(plate_x0 + strap_w, pl[out_n].x + mn.chan_stripes[-1].right,
                               pl[out_p].x + mp.chan_stripes[-1].right))
            for k, o in (("p", out_n), ("n", out_p)):
                if post[k]:
                    taps.append(Tap(k, pl[o].right + R.dev_gap, "driver"))
            X = dict(I, x_out=x_out, plate_x0=plate_x0, plate_x1=plate_x1)
            return pl, taps, X

        # ---------------- channel routing (iterate on stub conflicts)
        for attempt in range(tries):
            pl, taps, X = place_x()
            stubs = []
            for name, p in pl.items():
                for t in p.m.terms:
                    if name in (out_n, out_p) and t.kind == "d":
                        continue            # the drains of the last stage meet on the strap plate
                    stubs.append((t.net, "n" if p.row == "n" else "p", p.x + t.lo, p.x + t.hi, p, t))
            try:
                cols_ = _assign_columns(stubs, R, X)
                Y, floor = _place_n(pl, taps, X, R, lv_pnames)
                tr_y, edges = _assign_tracks(cols_, R, mode, floor)
            except Conflict as c:
                key = c.key
                if c.own:
                    owns[key] = owns.get(key, 0) + 1
                    if owns[key] > 8:
                        raise ZapError(f"{key}: the terminals of this device do not fit in the channel")
                    if key in flipped:          # its own terminals do not fit mirrored: back, and shift
                        flipped.discard(key)
                        noflip.add(key)
                        continue
                if key in (out_n, out_p):
                    extra["out"] = extra.get("out", 0) + c.amount
                elif key not in flipped and key not in noflip:
                    flipped.add(key)
                else:
                    extra[key] = extra.get(key, 0) + c.amount
                continue
            break
        else:
            raise ZapError(f"{topology}: could not resolve stub conflicts in the channel")
        X.update(mode=mode, attempts=attempt + 1, mirrored=sorted(flipped))
        return _place_p(pl, taps, X, Y, R, tr_y, edges, cols_, out_n, out_p)

    cands = []
    for k, (mode, sh_n, sh_p) in enumerate(_variants(sh_n0, sh_p0)):
        try:
            cands.append(variant(mode, sh_n, sh_p, 600 if k == 0 else 150))
        except ZapError:
            if k == 0:
                raise
    X, pl, taps, cols_, tr_y = min(cands, key=lambda c: c[0]["area"])
    facts = _draw(blk, pl, taps, X, R, cols_, tr_y, nstages, fault, rails, inputs, bank)
    facts.update(tracks=X["ntr"], attempts=X["attempts"], mirrored=X["mirrored"], packing=X["mode"],
                 variants=len(cands))
    return blk, facts


VARIANTS = 96       # placement variants tried per block (a few ms each)


def _variants(sh_n: list, sh_p: list):
    """(track packing, shifter NMOS order, shifter PMOS order) tried per block: the orders as the
    netlist gives them first, then every order, or a fixed pseudo-random sample of VARIANTS when
    there are more (the result stays a function of the record alone)."""
    import itertools
    import random
    modes = ("left", "right")
    for mode in modes:
        yield mode, list(sh_n), list(sh_p)
    ns = list(itertools.permutations(sh_n))
    ps = list(itertools.permutations(sh_p))
    combos = [(m, a, b) for a in ns for b in ps for m in modes]
    if os.environ.get("ZAP_ALL_ORDERS"):         # exploration only
        pick = combos
    elif len(combos) <= VARIANTS:
        pick = combos
    else:
        pick = random.Random(len(combos)).sample(combos, VARIANTS)
    for m, a, b in pick:
        if list(a) != list(sh_n) or list(b) != list(sh_p):
            yield m, list(a), list(b)


def _track_extents(cols, R: Rules) -> dict:
    """x extent of each net's M1 track as drawn (Via1 endcaps, 0.5 um at least)."""
    xs = {}
    for (x, s) in cols.values():
        xs.setdefault(s[0], []).append(x)
    ext = {}
    for net, lst in xs.items():
        a, b = min(lst) - R.v_ext, max(lst) + R.v_ext
        if b - a < 500:
            a, b = (a + b) // 2 - 250, (a + b) // 2 + 250
        ext[net] = (a - a % 5, up5(b))
    return ext


def _place_n(pl, taps, X, R: Rules, lv_p):
    """Heights of the NMOS side: every NMOS (the LV ones too) on its rail (Activ a rail gap above
    the VSS bar), the island (its LV PMOS `lv_p` on the VDDL tap), the ties. Returns (facts, floor)
    where floor(a, b) is the lowest centre of a track over [a, b] clear of everything below the
    channel."""
    nrow = [p for n_, p in pl.items() if p.row == "n" and n_ not in lv_p]
    vss_y0 = R.psd_enc                                   # VSS bar = the ring's bottom side
    vss_y1 = vss_y0 + R.rail
    for p in nrow:
        p.ty = vss_y1 + p.m.rail_gap
    Y = {"vss": (vss_y0, vss_y1)}
    Y["ry0"] = vss_y0
    Y["nw_y0"] = Y["ry0"] + R.ring + R.nw_tap_lv
    Y["tap_y0"] = Y["nw_y0"] + R.nw_tap_lv
    Y["tap_y1"] = Y["tap_y0"] + R.tap
    nw_y1, ry1 = 0, 0
    for name in lv_p:
        mp = pl[name].m
        y = up5(Y["tap_y1"] + max(R.psd_pgate_lv + R.psd_ntap + 10, mp.rail_gap))
        pl[name].ty = y
        nw_y1 = max(nw_y1, up5(y + mp.act.height() + R.nw_enc_lv))
        ry1 = max(ry1, y + mp.act.height() + mp.zone + R.m1_sp)
    Y["nw_y1"] = nw_y1
    Y["ry1"] = up5(max(nw_y1 + R.nw_tap_lv, ry1) + R.ring)
    for t in taps:
        if t.kind == "p":
            t.y0, t.y1 = vss_y1 + R.bar_gap, vss_y1 + R.bar_gap + PTAP_H
    # obstacles below the channel: (x0, x1, top, M1 space to a track). Pads (0.26), bars (0.29),
    # tie columns (0.30) and tracks (0.22) are no wider than M1.e's 0.30: M1.b applies; the guard
    # ring (0.36) keeps M1.e's space
    sp = R.m1_sp_min
    obs = [(p.x + p.m.x0, p.x + p.m.x1, p.ty + p.m.act.height() + p.m.zone, sp) for p in nrow]
    obs += [(t.x, t.right(R), t.y1, sp) for t in taps if t.kind == "p"]
    obs.append((0, X["rx1"] + R.psd_enc, Y["ry1"], R.m1_sp))
    Y["ntop"] = max(p.ty + p.m.act.height() for p in nrow)          # highest NMOS Activ
    Y["ntops"] = [(p.x + p.m.act.left, p.x + p.m.act.right, p.ty + p.m.act.height()) for p in nrow] + \
        [(t.x, t.right(R), t.y1) for t in taps if t.kind == "p"]
    Y["hv_n"] = [p for p in nrow if p.m.hv]
    Y["tb"] = up5(min(o[2] + o[3] for o in obs))

    def floor(a, b):
        """Lowest track centre over [a, b]."""
        top = max([o[2] + o[3] for o in obs if o[0] < b + o[3] and o[1] > a - o[3]] + [Y["tb"]])
        return top + R.track_w // 2

    return Y, floor


def _place_p(pl, taps, X, Y, R: Rules, tr_y, edges, cols_, out_n, out_p):
    """Each PMOS as low as the tracks passing over it allow (the block's height is set where the
    tall output stage meets few tracks, not where the shifter's short devices meet many), the
    n-well ties likewise; then the rails, wells and the block outline."""
    prow = [p for p in pl.values() if p.row == "p"]
    ext = _track_extents(cols_, R)

    sp = R.m1_sp_min            # tracks, pads, bars, ties: none wider than M1.e's 0.30 (see _place_n)

    def ceiling(x0, x1, skip=None):
        """Top edge of the highest track within M1 space of [x0, x1] (other than net `skip`)."""
        c = Y["tb"] - sp
        for net, (a, b) in ext.items():
            if net != skip and a < x1 + sp and b > x0 - sp:
                c = max(c, tr_y[net] + R.track_w // 2)
        return c

    base = max(Y["nw_y1"] + R.well_gap + R.nw_enc_hv,           # HV n-well vs the LV n-well
               Y["ntop"] + 2 * R.nw_enc_hv + 10)                # NMOS Activ vs the (one) HV n-well
    pn = pl[out_n]
    po = pl[out_p]
    vgap = max(R.tpitch, 2 * R.v_ext + R.m2_sp)
    # the output column has an n-well of its own from x_step (a step in the n-well's lower edge):
    # only the NMOS and ties within two well enclosures of it bound it (NW.d1, NW.f1)
    x_step = po.x + po.m.act.left - R.nw_enc_hv
    near = [top for a, b, top in Y["ntops"] if b > x_step - R.nw_enc_hv]
    base_out = max(near) + 2 * R.nw_enc_hv + 10
    if x_step < X["nw_x1"] + R.well_gap:
        base_out = max(base_out, Y["nw_y1"] + R.well_gap + R.nw_enc_hv)

    def track_can_move(net, y):
        """Track `net` at centre y keeps the track pitch and the vertical constraints."""
        a, b = ext[net]
        for m, (c, d) in ext.items():
            if m != net and c < b + sp and d > a - sp and abs(tr_y[m] - y) < R.tpitch:
                return False
        return all(tr_y[hi] - y >= vgap for lo, hi in edges if lo == net) and \
            all(y - tr_y[lo] >= vgap for lo, hi in edges if hi == net)

    # the output PMOS first: its gate net's track ends at its gate pad, so the track may run into
    # the pad (same net, one via on one column), raised to the pad if need be; the PMOS then only
    # clears the other tracks, the NMOS gate pad below it on the same column and the n-well rule
    plate = pn.ty + pn.m.act.height() + R.bar_gap + R.bar + 2 * R.m1_sp   # room for the strap
    yp = max(ceiling(po.x + po.m.x0, po.x + po.m.x1) + sp + po.m.zone, base_out, plate)
    g = po.m.terms[0]
    if g.net in tr_y and g.lo == g.hi and ext[g.net][1] <= po.x + g.lo + R.v_ext:
        off = g.y - po.m.act.height()                          # gate via above the channel-side edge
        n_pad_top = pn.ty + pn.m.bars["g"].top
        low = up5(max(ceiling(po.x + po.m.x0, po.x + po.m.x1, g.net) + sp + po.m.zone, base_out, plate,
                      n_pad_top + sp + R.pad_h // 2 + off, tr_y[g.net] + off))
        if low < yp and (low - off == tr_y[g.net] or track_can_move(g.net, low - off)):
            tr_y[g.net] = low - off
            yp = low
    po.ty = up5(yp) + po.m.act.height()
    for p in prow:
        if p is po:
            continue
        yp = max(ceiling(p.x + p.m.x0, p.x + p.m.x1) + sp + p.m.zone, base)
        p.ty = up5(yp) + p.m.act.height()
    y_pmin = min(p.ty - p.m.act.height() for p in prow if p is not po)
    y_pout = po.ty - po.m.act.height()
    in_b = lambda t: t.kind == "n" and t.x >= x_step + R.nw_enc_hv    # noqa: E731  (right of the output PMOS)
    ymax_p = max(p.ty for p in prow)
    plate_bot = pn.ty + pn.m.act.height() + R.bar_gap
    plate_top = pl[out_p].ty - pl[out_p].m.act.height() - R.bar_gap
    for t in taps:
        if t.kind == "n":
            y0 = max(ceiling(t.x, t.x + R.tap) + sp, y_pout if in_b(t) else y_pmin)
            if t.x + R.tap + R.m1_sp > X["plate_x0"] and t.x < X["plate_x1"] + R.m1_sp:
                y0 = max(y0, plate_top + R.m1_sp)
            t.y0, t.y1 = up5(y0), up5(max(y0 + R.tap, ymax_p))
    vdd_y0 = up5(max(p.ty + p.m.rail_gap for p in prow))
    vdd_y1 = vdd_y0 + R.rail
    nw_top = max([ymax_p] + [t.y1 for t in taps if t.kind == "n"]) + R.nw_enc_hv
    if any(p.m.tie for p in prow):
        nw_top = max(nw_top, vdd_y1 + R.nw_enc_hv)
    # the block's right edge
    n_hv = Y["hv_n"]
    n_end = max([p.x + p.m.x1 for p in n_hv] + [t.right(R) for t in taps if t.kind == "p"])
    p_end = max([p.x + p.m.x1 for p in prow] + [t.right(R) for t in taps if t.kind == "n"])
    x_end = up5(max(max(p.right for p in n_hv) + R.tgo_act, max(p.right for p in prow) + R.nw_enc_hv,
                    max([t.right(R) + R.tgo_act for t in taps if t.kind == "p"] + [0]),
                    max([t.right(R) + R.nw_enc_hv for t in taps if t.kind == "n"] + [0]),
                    X["plate_x1"], n_end, p_end))
    vss_y0 = Y["vss"][0]
    tgo_bot = min([p.ty - 520 for p in n_hv] + [t.y0 - R.tgo_act for t in taps if t.kind == "p"]
                  + [vss_y0 - R.tgo_act for p in n_hv if p.m.tie])
    top = max(nw_top, vdd_y1)
    bot = min(0, tgo_bot)
    X = dict(X, **{k: v for k, v in Y.items() if k != "hv_n"})
    tys = sorted(set(tr_y.values()))
    # n-well: one part left of the step (every PMOS but the output one, their ties), one right of it
    left = [p.right for p in prow if p is not po] + [t.right(R) for t in taps if t.kind == "n" and not in_b(t)]
    bot_a = min([y_pmin] + [t.y0 for t in taps if t.kind == "n" and not in_b(t)]) - R.nw_enc_hv
    bot_b = min([y_pout] + [t.y0 for t in taps if in_b(t)]) - R.nw_enc_hv
    nw_parts = [(0, bot_a, max([x_step] + [v + R.nw_enc_hv for v in left]), "a"), (x_step, bot_b, None, "b")]
    X.update(y_pmin=y_pmin, ymax_p=ymax_p, plate_bot=plate_bot, plate_top=plate_top, ntr=len(tys),
             nw_parts=nw_parts, x_step=x_step, y_pout=y_pout,
             vdd=(vdd_y0, vdd_y1), nw_top=nw_top, n_end=n_end, p_end=p_end,
             x_end=x_end, tgo_bot=tgo_bot, top=top, bot=bot, track_ext=ext,
             y_mid=up5((tys[0] + tys[-1]) // 2) if tys else up5((Y["ntop"] + y_pmin) // 2),
             area=x_end * (top - bot))
    return X, pl, taps, cols_, tr_y


def _clash(x1, s1, x2, s2, R: Rules, strict: bool = False) -> bool:
    """Two stub columns may not both be used: closer than the pitch, unless they are one column of
    one net, or they come from opposite rows with different nets (then the track order keeps
    them apart: see _assign_tracks)."""
    dx = abs(x1 - x2)
    if dx >= R.pitch:
        return False
    if s1[0] == s2[0]:
        return dx != 0
    return strict or s1[1] == s2[1]


def _assign_columns(stubs, R: Rules, X: dict) -> dict:
    """One x per stub (see _clash). Greedy in a few orders (by the right end of the range, by its
    left end, narrowest range first), each stub on a column its net already has when it can, else
    at the leftmost x free in both rows, else at the leftmost x free in its own row; then the same
    without the preference for columns free in both rows. The first that places every stub wins. Raises Conflict (from the
    first order) naming the macro to move: a PMOS-row macro when one is involved (so that shifts
    cannot cycle), else the macro of the stub that found no room."""
    first = None
    for prefer_free in (True, False):
        for key in (lambda s: (s[3], s[2]), lambda s: (s[2], s[3]), lambda s: (s[3] - s[2], s[3])):
            try:
                return _assign_in_order(sorted(stubs, key=key), R, prefer_free)
            except Conflict as c:
                first = first or c
    raise first


def _assign_in_order(order, R: Rules, prefer_free: bool) -> dict:
    import bisect
    xs, objs = [], []           # chosen columns, sorted by x, and their stubs
    out = {}

    def near(x):
        i = bisect.bisect_left(xs, x - R.pitch + 1)
        while i < len(xs) and xs[i] < x + R.pitch:
            yield xs[i], objs[i]
            i += 1

    for s in order:
        lo, hi = s[2], s[3]
        pick = None
        # a column its net already has, when nothing else clashes there
        i = bisect.bisect_left(xs, lo)
        while pick is None and i < len(xs) and xs[i] <= hi:
            x, o = xs[i], objs[i]
            if o[0] == s[0] and not any(_clash(x2, o2, x, s, R) for x2, o2 in near(x)):
                pick = x
            i += 1
        for strict in ((True, False) if prefer_free else (False,)):
            x = up5(lo)
            while pick is None and x <= hi:
                hits = [x2 for x2, o2 in near(x) if _clash(x2, o2, x, s, R, strict)]
                if not hits:
                    pick = x
                else:
                    x = up5(max(hits) + R.pitch)
        if pick is None:
            # the first free column right of the range: how far the stub's own macro must move
            x = up5(hi + 1)
            while True:
                hits = [x2 for x2, o2 in near(x) if _clash(x2, o2, x, s, R)]
                if not hits:
                    break
                x = up5(max(hits) + R.pitch)
            need = max(5, up5(x - hi))
            blockers = [o for x2, o in zip(xs, objs) if lo - R.pitch < x2 < hi + R.pitch
                        and (o[1] == s[1] or o[0] == s[0])]
            mover = s
            if s[1] != "p":
                tops = [o for o in blockers if o[1] == "p"]
                if tops:
                    mover = max(tops, key=lambda o: o[2])
            own = bool(blockers) and all(o[4] is s[4] for o in blockers)
            raise Conflict(mover[4].m.dev.name, min(need, R.pitch) if mover is s else R.pitch // 2,
                           own=own and mover is s)
        j = bisect.bisect_right(xs, pick)
        xs.insert(j, pick)
        objs.insert(j, s)
        out[id(s[5]), s[4].m.dev.name] = (pick, s)
    return out


def _assign_tracks(cols: dict, R: Rules, mode: str, floor) -> tuple[dict, set]:
    """Channel routing by skyline: each net's M1 track (its drawn extent, _track_extents) at the
    lowest height above `floor(a, b)` (the NMOS-side obstacles under it) that keeps a track pitch
    from every track already placed over the same x, nets taken in the order of the vertical
    constraints (an NMOS-row stub going up must end below a PMOS-row stub of another net coming
    down on the same column: that PMOS net's track at least two Via1 endcaps + M2 space higher),
    ties broken by the left end ('left') or by the right end, furthest first ('right', so that the
    nets reaching the tall output stage run low). A cycle of constraints raises Conflict naming a
    PMOS-row macro to move. Returns ({net: track centre y}, {(lower net, upper net)})."""
    below, culprit = {}, {}
    ns = [(x, s) for x, s in cols.values() if s[1] == "n"]
    ps = [(x, s) for x, s in cols.values() if s[1] == "p"]
    for x1, s1 in ns:
        for x2, s2 in ps:
            if s1[0] != s2[0] and abs(x1 - x2) < R.pitch:
                below.setdefault(s2[0], set()).add(s1[0])
                culprit[s1[0], s2[0]] = s2
    ext = _track_extents(cols, R)
    vgap = max(R.tpitch, 2 * R.v_ext + R.m2_sp)
    ys = {}
    right = mode == "right"
    while len(ys) < len(ext):
        ready = [n for n in ext if n not in ys and all(p in ys for p in below.get(n, ()))]
        if not ready:
            n = next(n for n in ext if n not in ys)
            p = next(p for p in sorted(below[n]) if p not in ys)
            raise Conflict(culprit[p, n][4].m.dev.name, R.pitch // 2)
        net = min(ready, key=lambda n: (-ext[n][1], ext[n][0]) if right else (ext[n][0], ext[n][1]))
        a, b = ext[net]
        y = up5(max([floor(a, b)] + [ys[p] + vgap for p in below.get(net, ())]))
        near = sorted(ys[m] for m, (c, d) in ext.items() if m in ys and c < b + R.m1_sp and d > a - R.m1_sp)
        for cand in [y] + [up5(v + R.tpitch) for v in near]:
            if cand >= y and all(abs(cand - v) >= R.tpitch for v in near):
                y = cand
                break
        ys[net] = y
    edges = {(a, b) for b, ps_ in below.items() for a in ps_}
    return ys, edges


# ------------------------------------------------------------------------------------------------
# Drawing

def _draw(blk: Block, pl: dict, taps: list, X: dict, R: Rules, cols, tr_y, nstages, fault, rails,
          pins_in, bank=False) -> dict:
    vss, vddh, vddl = rails["VSS"], rails["VDDH"], rails["VDDL"]
    S = "shared"
    r = R.rail

    vss_y0, vss_y1 = X["vss"]
    vdd_y0, vdd_y1 = X["vdd"]
    out_n, out_p = pl[f"MND{nstages}"], pl[f"MPD{nstages}"]
    # ---- devices: PCell + macro shapes, rail-side stripes to the row's rail bar
    for name, p in pl.items():
        tr = p.tr() * db.Trans(db.Trans.M90, 0, 0) if p.m.mx else p.tr()
        blk.insts.append((p.part, p.m.cell, tr))
        for layer, b in p.m.shapes:
            if p in (out_n, out_p) and layer == "Metal1" and b == p.m.bars.get("d"):
                continue        # the strap plate takes the place of the last stage's drain bars
            blk.add(p.part, layer, p.gbox(b))
        for st in p.m.rail_stripes:
            g = p.gbox(st)
            if p.row == "n":
                yr = X["tap_y1"] if p.m.dev.model.endswith("lv_pmos") else vss_y1
                blk.add(p.part, "Metal1", B(g.left, yr - 10, g.right, g.bottom + 10))
            else:
                blk.add(p.part, "Metal1", B(g.left, g.top - 10, g.right, vdd_y0 + 10))
    if fault == "short_out":
        # one drain stripe of the output NMOS also runs to the VSS bar: OUT shorted to ground
        g = out_n.gbox(out_n.m.chan_stripes[0])
        blk.add("driver", "Metal1", B(g.left, vss_y1 - 10, g.right, g.bottom + 10))
    p_all = [p for p in pl.values() if p.row == "p"]
    n_end, p_end, x_end = X["n_end"], X["p_end"], X["x_end"]
    # ---- rail bars
    axis = X["rx0"] + R.ring // 2           # a bank mirrors its channels about the ring's left side
    blk.add(S, "Metal1", B(X["rx1"] - R.ring if bank else X["rx0"], vss_y0, n_end, vss_y1))
    ntaps = [t for t in taps if t.kind == "n"]
    vdd_x0 = min([t.x for t in ntaps] + [p.x + p.m.x0 for p in p_all])
    blk.add(S, "Metal1", B(min(vdd_x0, axis) if bank else vdd_x0, vdd_y0, p_end, vdd_y1))
    # ---- tap columns
    tap_psd = db.Region()
    for t in taps:
        x0, x1 = t.x, t.x + R.tap
        a = B(x0, t.y0, x1, t.y1)
        blk.add(S, "Activ", a)
        if t.kind == "p":           # the implant reaches over the VSS bar, level with tie segments
            tap_psd.insert(B(x0 - PTAP_PSD_X, vss_y0 - R.psd_enc, x1 + PTAP_PSD_X, t.y1 + PTAP_PSD_Y))
            blk.add(S, "Metal1", B(x0, vss_y1 - 10, x1, t.y1))
        else:
            blk.add(S, "Metal1", B(x0, t.y0, x1, vdd_y0 + 10))
        for c in _contacts_column((x0 + x1) // 2, a.bottom + R.cont_act, a.top - R.cont_act, R):
            blk.add(S, "Cont", c)
    # ---- tie segments in the rail bars under devices too wide for the tap columns
    ties = []
    for p in pl.values():
        if not p.m.tie:
            continue
        a = B(p.left, vss_y0, p.right, vss_y1) if p.row == "n" else B(p.left, vdd_y0, p.right, vdd_y1)
        blk.add(S, "Activ", a)
        if p.row == "n":
            tap_psd.insert(a.enlarged(R.psd_enc, R.psd_enc))
        ties.append((p.row, a))
        for c in _contacts_along(a.left + R.cont_act, a.right - R.cont_act, a.center().y, R):
            blk.add(S, "Cont", c)
    # neighbouring substrate ties (columns, segments) share one implant (no pSD.b gap between them)
    half = 160
    for poly in tap_psd.merged().sized(half).sized(-half).each():
        blk.add(S, "pSD", poly)
    # ---- PMOS row: n-well, pSD (one rectangle per run of devices between n-well ties)
    ymax_p = X["ymax_p"]
    nw_top = X["nw_top"]
    nwell = db.Region()
    for x0, y0, x1, _ in X["nw_parts"]:     # a step in the lower edge at the output column
        nwell.insert(B(x0, y0, x_end if x1 is None else x1, nw_top))
    nwell.merge()
    for poly in nwell.each():
        blk.add(S, "NWell", poly)
    nw_y0 = min(y0 for _, y0, _, _ in X["nw_parts"])
    po = out_p
    runs, cur = [], []
    seq = sorted([(p.left, p.right, "o" if p is po else "d", p) for p in p_all] +
                 [(t.x, t.right(R), "t", None) for t in ntaps], key=lambda v: v[:3])
    for a, b, k, p in seq:
        if k in "to":
            if cur:
                runs.append(cur)
            cur = []
            if k == "o":            # the output PMOS: a run of its own (its own n-well step)
                runs.append([(a, b, p)])
        else:
            cur.append((a, b, p))
    if cur:
        runs.append(cur)
    psd_top = ymax_p + R.psd_pgate_hv
    if any(row == "p" for row, _ in ties):      # keep the row's pSD off the n+ tie segments
        psd_top = min(psd_top, vdd_y0 - R.psd_ntap - 20)
    for run in runs:
        bot = min(p.ty - p.m.act.height() for _, _, p in run)
        blk.add(S, "pSD", B(min(a for a, _, _ in run) - R.psd_pside, bot - R.psd_pgate_hv,
                            max(b for _, b, _ in run) + R.psd_pside, psd_top))
    # ---- thick oxide: an L round the island (NMOS row from x_tgo, PMOS row over the whole width)
    tgo_bot = X["tgo_bot"]
    tgo = db.Region(B(X["x_tgo"], tgo_bot, x_end, nw_top)) + db.Region(B(0, X["nw_parts"][0][1], x_end, nw_top))
    for poly in tgo.merged().each():
        blk.add(S, "ThickGateOx", poly)
    # ---- LV island: closed p+ guard ring (VSS) round the VDDL n-well (MPI + VDDL ntap); MNI beside
    rx0, ry0, rx1, ry1 = X["rx0"], X["ry0"], X["rx1"], X["ry1"]
    rw = R.ring
    outer, inner = B(rx0, ry0, rx1, ry1), B(rx0 + rw, ry0 + rw, rx1 - rw, ry1 - rw)
    ring = db.Region(outer) - db.Region(inner)
    ring_psd = db.Region(outer.enlarged(R.psd_enc, R.psd_enc)) - db.Region(inner.enlarged(-R.psd_enc, -R.psd_enc))
    conts = []
    for yc in (ry0 + rw // 2, ry1 - rw // 2):
        conts += _contacts_along(rx0 + R.cont_act, rx1 - R.cont_act, yc, R)
    for xc in (rx0 + rw // 2, rx1 - rw // 2):
        conts += _contacts_column(xc, ry0 + rw + R.cont_sp, ry1 - rw - R.cont_sp, R)
    if fault == "guard_ring_gap":
        ym = (ry0 + ry1) // 2
        cut = db.Region(B(rx0 - 200, ym - 400, rx0 + rw + 100, ym + 400))
        ring, ring_psd = ring - cut, ring_psd - cut.sized(0, -R.psd_enc, 2)
        keep = cut.sized(R.cont_act + R.psd_enc)
        conts = [c for c in conts if not keep.interacting(db.Region(c)).count()]
    if not bank:
        for poly in ring.merged().each():
            blk.add("shifter", "Activ", poly)
            blk.add("shifter", "Metal1", poly)
        for poly in ring_psd.merged().each():
            blk.add("shifter", "pSD", poly)
        for c in conts:
            blk.add("shifter", "Cont", c)
    nw = B(X["nw_x0"], X["nw_y0"], X["nw_x1"], X["nw_y1"])
    blk.add("shifter", "NWell", nw)
    vt = B(X["nw_x0"] + R.nw_tap_lv, X["tap_y0"], X["nw_x1"] - R.nw_tap_lv, X["tap_y1"])
    blk.add("shifter", "Activ", vt)
    blk.add("shifter", "Metal1", vt)
    for c in _contacts_along(vt.left + R.cont_act, vt.right - R.cont_act, vt.center().y, R):
        blk.add("shifter", "Cont", c)
    if fault == "well_spacing":
        # an HV n-well finger reaching down to 0.5 um from the LV n-well. (The kit deck's NW.b1 is
        # net-aware and its connectivity runs through the transistor channels, so it takes VDDH and
        # VDDL for one net: only a gap below NW.b, 0.62 um, is a kit-deck violation; the guard-ring
        # rule's GR.c holds the full 1.8 um.)
        blk.add(S, "NWell", B(nw.left, nw.top + 500, nw.right, X["nw_parts"][0][1] + 10))
    # ---- channel: M2 stubs from every terminal to its net's M1 track
    h = R.stub_w // 2
    vh = R.v_half
    vias = set()
    xs = {}
    for (x, s) in cols.values():
        net, row, _, _, p, t = s
        ytr = tr_y[net]
        yt = p.gy(t.y)
        vias.add((x, yt))
        vias.add((x, ytr))
        lo, hi = min(yt, ytr) - R.v_ext, max(yt, ytr) + R.v_ext
        if hi - lo < R.stub_min:            # M2.d: stretch short stubs away from the channel
            if row == "n":
                lo = hi - R.stub_min
            else:
                hi = lo + R.stub_min
        blk.add(S, "Metal2", B(x - h, lo, x + h, hi))
        xs.setdefault(net, []).append(x)
    for x, y in vias:
        blk.add(S, "Via1", B(x - vh, y - vh, x + vh, y + vh))
    for net, (a, b) in X["track_ext"].items():
        blk.add(S, "Metal1", B(a, tr_y[net] - R.track_w // 2, b, tr_y[net] + R.track_w // 2))
        if b + R.m1_sp > X["plate_x0"] and a < X["plate_x1"]:
            raise ZapError(f"net {net}: its channel track would run into the output strap")
    # ---- output strap: one Metal1 plate between the last stage's drains
    plate = B(X["plate_x0"], X["plate_bot"], X["plate_x1"], X["plate_top"])
    if fault == "open_out":
        # the plate cut between the output NMOS and the pin: the NMOS drains keep a bar of their own
        lo = B(plate.left, plate.bottom, plate.right, plate.bottom + R.bar)
        hi = B(plate.left, lo.top + 2 * R.m1_sp, plate.right, plate.top)
        blk.add("driver", "Metal1", lo)
        blk.add("driver", "Metal1", hi)
        pin_box = hi
    else:
        blk.add("driver", "Metal1", plate)
        pin_box = plate
    # ---- pins in the block cell (M1 + pin + label)

    pin_boxes, marker_boxes = {}, {}

    def pin(net, box):
        pin_boxes[net] = box
        if bank:
            return
        for layer in ("Metal1", "Metal1_pin"):
            blk.add("block", layer, box)
        blk.text("block", "Metal1_text", net, box.center())

    c = pin_box.center()
    c = db.Point(c.x - c.x % 5, c.y - c.y % 5)
    ps = (min(1000, pin_box.height() - 100, pin_box.width() - 100) // 2) // 5 * 5
    pin("OUT", B(c.x - ps, c.y - ps, c.x + ps, c.y + ps))
    vss_box = B(out_n.left, vss_y0, out_n.right, vss_y1)
    vdd_box = B(out_p.left, vdd_y0, out_p.right, vdd_y1)
    pin("VSS", vss_box)
    pin("VDDH", vdd_box)
    pin("VDDL", vt)
    for net in pins_in:         # each input on the gate pad of the first LV NMOS it drives
        lvn = next((p for p in pl.values() if p.m.dev.model.endswith("lv_nmos") and p.m.dev.g == net), None)
        if lvn is None:
            raise ZapError(f"input {net}: no LV NMOS gate on it to carry the pin")
        pin(net, lvn.gbox(lvn.m.bars["g"]))
    # driver output terminal markers (kits/<kit>.yaml markers): one shape each, on its own net only
    marker_boxes.update(OUT=pin_box, VSS=vss_box, VDDH=vdd_box)
    if not bank:
        for term, box in marker_boxes.items():
            blk.add("driver", f"mark_{term}", box)
    if fault == "vddh_vddl_short":
        # an M2 wire from the VDDL tap, left over the guard ring, up to the VDDH bar
        xw = X["rx0"] + rw // 2
        ytap = vt.center().y
        blk.add(S, "Metal1", B(xw - 150, vdd_y0, min([t.x for t in ntaps] + [p.x + p.m.x0 for p in p_all]) + 10, vdd_y1))
        blk.add(S, "Metal2", B(xw - h, ytap - R.v_ext, xw + h, (vdd_y0 + vdd_y1) // 2 + R.v_ext))
        blk.add(S, "Metal2", B(xw - h, ytap - R.v_ext, vt.left + 250, ytap + R.v_ext))
        for (x, y) in ((xw, (vdd_y0 + vdd_y1) // 2), (vt.left + 150, ytap)):
            blk.add(S, "Via1", B(x - vh, y - vh, x + vh, y + vh))
    # ---- drawn boundaries: the shifter owns the rows left of each row's cut
    top, bot = X["top"], X["bot"]
    bbox = B(0, bot, x_end, top)

    def cut_of(row_pl, row_taps):
        sh = [p.x + p.m.x1 for p in row_pl if p.part == "shifter"] + [t.right(R) for t in row_taps if t.part == "shifter"]
        dr = [p.x + p.m.x0 for p in row_pl if p.part == "driver"] + [t.x for t in row_taps if t.part == "driver"]
        return up5((max(sh) + min(dr)) // 2)

    x_cn = cut_of([p for p in pl.values() if p.row == "n"], [t for t in taps if t.kind == "p"])
    x_cn = max(x_cn, up5(X["x_tgo"]))
    x_cp = cut_of(p_all, ntaps)
    ym = X["y_mid"]
    shifter = db.Region(B(0, bot, x_cn, ym)) + db.Region(B(0, ym, x_cp, top))
    blk.boundary = {"shifter": shifter.merged(), "driver": (db.Region(bbox) - shifter).merged(),
                    "block": db.Region(bbox)}
    strap = plate if fault != "open_out" else pin_box
    foot = sum(p.m.act.width() * p.m.act.height() for p in pl.values())
    return {"strap_rect": strap, "footprint_nm2": foot, "bbox": bbox, "x_cut": (x_cn, x_cp), "y_mid": ym,
            "n_taps": sum(t.kind == "p" for t in taps), "p_taps": len(ntaps), "pin_boxes": pin_boxes,
            "marker_boxes": marker_boxes, "island": outer, "vddl_tap": vt, "vdd_bar": (vdd_y0, vdd_y1),
            "axis": (axis, (vss_y0 + vss_y1) // 2)}


def write_gds(blk: Block, path, L: dict) -> dict:
    """Create shifter, driver and block cells (block = both instances + pins), split the shared
    shapes between the two cells by their drawn boundaries, write GDS; return areas um^2."""
    _, areas = make_cells(blk, L)
    save(blk.ly, path)
    return areas


def save(ly: db.Layout, path) -> None:
    """Write the layout as GDS (atomically, no context info: PCells as plain cells)."""
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.format = "GDS2"
    opt.select_all_cells()
    tmp = str(path) + ".tmp"
    ly.write(tmp, opt)
    os.replace(tmp, path)


def make_cells(blk: Block, L: dict) -> tuple[dict, dict]:
    """The shifter, driver and block cells of a Block in its layout: (part -> cell, areas um^2)."""
    ly = blk.ly
    cells = {part: ly.create_cell(name) for part, name in blk.names.items()}
    per = {}
    cut_layers = ("Cont", "Via1")
    for (part, layer), shapes in blk.shapes.items():
        reg = db.Region()
        for s in shapes:
            reg.insert(s)
        if part != "shared":
            per.setdefault((part, layer), db.Region()).insert(reg)
            continue
        if layer in cut_layers:
            for p in reg.each():
                c = p.bbox().center()
                inside = blk.boundary["shifter"].interacting(db.Region(db.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))).count()
                per.setdefault(("shifter" if inside else "driver", layer), db.Region()).insert(p)
            continue
        reg.merge()
        per.setdefault(("shifter", layer), db.Region()).insert(reg & blk.boundary["shifter"])
        per.setdefault(("driver", layer), db.Region()).insert(reg - blk.boundary["shifter"])
    for (part, layer), reg in per.items():
        cells[part].shapes(ly.layer(*L[layer])).insert(reg if layer in cut_layers else reg.merged())
    for part, reg in blk.boundary.items():
        cells[part].shapes(ly.layer(*L["prBoundary"])).insert(reg)
    for part, layer, s, pt in blk.texts:
        cells[part].shapes(ly.layer(*L[layer])).insert(db.Text(s, db.Trans(pt)))
    for part, cell, tr in blk.insts:
        cells[part].insert(db.CellInstArray(cell.cell_index(), tr))
    top = cells["block"]
    for part in ("shifter", "driver"):
        top.insert(db.CellInstArray(cells[part].cell_index(), db.Trans()))
    um2 = lambda reg: reg.area() * ly.dbu * ly.dbu  # noqa: E731
    return cells, {"shifter": um2(blk.boundary["shifter"]), "driver": um2(blk.boundary["driver"]),
                   "block": top.dbbox().area()}
