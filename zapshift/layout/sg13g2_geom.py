"""SG13G2 block geometry in klayout.db: kit PCells for the transistors, hand-drawn taps, guard ring,
wiring and pins.

Floorplan (y up); the shifter cell on the left, the driver cell (dummy column, then stage 1..N) on
the right, abutting at a cut; both sit on one routing channel, each with its own row heights:

    VDDH ntap rail (HV n-well, thick oxide)    | LV island: closed p+ guard ring (VSS) round
    PMOS row  (mirrored, channel side down)    |   MPI in its own VDDL n-well + VDDL ntap rail,
    channel: M1 stubs up/down, M2 tracks       |   the channel, MNI on the ring's bottom side
    NMOS row  (channel side up)                |
    VSS ptap rail                              |

Each transistor is a "macro": the kit PCell plus a poly bar joining its fingers with one gate
contact at one end, the stripes of the rail-side terminal run to the rail, the stripes of the other
terminal join a bar on the channel side; a device with neither terminal on a rail (series PMOS) gets
a far-side bar and a riser. Every channel-side terminal drops one M1 stub to the M2 track of its net
(left-edge track assignment); stub columns are chosen so that stubs of different nets never meet
(a macro is mirrored, then shifted, when they would). Rails of different heights are joined by M1
links at the cut. All numbers are nm; rule values come from kits/sg13g2.yaml `layout.rules`."""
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
# Devices from the rendered block netlist (the single source of connectivity).

_XLINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # total width, um (record value)
    l: float
    nf: int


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
        num = lambda v: float(v.rstrip("u"))  # noqa: E731
        devs.append(Dev(m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6),
                        num(params["w"]), num(params["l"]), int(params.get("ng", params.get("nf", 1)))))
    if name is None or not devs:
        raise ZapError("rendered block netlist has no .subckt with devices")
    return name, pins, devs


DOGBONE = 300   # nm: below this finger width the PCells draw contact pads wider than the Activ


def drawn_wf(w: float, nf: int, grid: int) -> int:
    """Finger width the PCell draws, nm: w/nf truncated to the grid (the PCell's GridFix). Below
    0.30 um the SG13_dev PCells draw no contacts at all when the width is an odd multiple of 5 nm
    (their dogbone offset falls off the grid), so such fingers are drawn on the 10 nm grid."""
    wf = int(math.floor(w * 1000.0 / nf / grid + 1e-6)) * grid
    if wf < DOGBONE and wf % (2 * grid):
        wf -= grid
    return wf


def drawn_l(l: float, grid: int) -> int:
    return int(math.floor(l * 1000.0 / grid + 1e-6)) * grid


# ------------------------------------------------------------------------------------------------
# Geometry helpers

def B(x0, y0, x1, y1) -> db.Box:
    return db.Box(int(round(min(x0, x1))), int(round(min(y0, y1))), int(round(max(x0, x1))), int(round(max(y0, y1))))


@dataclass
class Term:
    net: str
    lo: int           # stub centre range (local x)
    hi: int
    edge: int         # channel-side edge (local y, channel up)
    kind: str         # 'g', 'd', 's'


@dataclass
class Macro:
    dev: Dev
    cell: db.Cell                       # PCell variant
    hv: bool
    pmos: bool
    shapes: list                        # (layer key, Box) local
    terms: list
    rail_stripes: list                  # Boxes to run to the rail (local)
    act: db.Box
    core_x0: int
    core_x1: int
    far: bool                           # needs a far-side S bar (rail further away)
    wf: int
    bars: dict = field(default_factory=dict)   # 'd'/'s'/'g' -> local Box of the terminal metal
    cbox: db.Box = None                 # PCell bounding box (wells, oxide), local
    mx: bool = False                    # mirrored in x: gate pad on the right


def mirror_macro(m: Macro) -> Macro:
    """The same macro mirrored in x (x -> -x): gate contact on the right, riser on the left."""
    t = db.Trans(db.Trans.M90, 0, 0)
    f = lambda b: b.transformed(t)  # noqa: E731
    return Macro(m.dev, m.cell, m.hv, m.pmos, [(ly, f(b)) for ly, b in m.shapes],
                 [Term(x.net, -x.hi, -x.lo, x.edge, x.kind) for x in m.terms],
                 [f(b) for b in m.rail_stripes], f(m.act), -m.core_x1, -m.core_x0, m.far, m.wf,
                 {k: f(b) for k, b in m.bars.items()}, f(m.cbox), not m.mx)


class Rules:
    """Rule values (nm) from kits/sg13g2.yaml layout.rules, with the derived drawing constants."""

    def __init__(self, r: dict):
        n = lambda k: int(round(float(r[k]) * 1000))  # noqa: E731
        self.grid = n("grid")
        self.m1_sp = n("M1_space")           # drawn M1 space (>= M1.b, M1.e for wide rails)
        self.stub_w = n("stub_width")        # M1 stub width (hosts Via1 with V1.c enclosure)
        self.m2_w = n("track_width")         # M2 track width
        self.m2_sp = n("M2_space")
        self.via = n("Via1_size")
        self.via_end = n("via_endcap")       # M1/M2 endcap enclosure of Via1 (V1.c1, M2.c1)
        self.cont = n("Cont_size")
        self.cont_sp = n("Cont_space")
        self.cont_act = n("Cont_Activ_enc")
        self.poly_cont = n("GatPoly_Cont_enc")
        self.m1_end = n("M1_Cont_endcap")
        self.bar = n("bar_width")            # M1 bars and pads
        self.bar_gap = n("bar_gap")          # stripe end to bar
        self.dev_gap = n("device_gap")       # between macro cores in a row
        self.rail = n("rail_width")          # tap rail Activ/M1 height
        self.ring = n("ring_width")          # guard ring Activ width
        self.psd_enc = n("pSD_tap_enc")      # pSD beyond a p+ tap (pSD.c1)
        self.psd_gate_hv = n("pSD_NFET_gate_hv")   # pSD.j1
        self.psd_pfet_hv = n("pSD_PFET_gate_hv")   # pSD.i1 (PCell draws this)
        self.psd_ntap = n("pSD_ntap_space")  # pSD.d1
        self.nw_enc_hv = n("NW_enc_hv")      # NW.c1 / NW.d1 / NW.e1 / NW.f1 inside ThickGateOx
        self.nw_enc_lv = n("NW_enc_lv")      # NW.c / NW.d
        self.nw_tap_lv = n("NW_tap_lv")      # NW.e / NW.f
        self.tgo_act = n("TGO_Activ_enc")    # TGO.a / TGO.b
        self.well_gap = n("well_gap")        # NW.b1: PWell between n-wells on different nets
        self.ring_in = n("ring_inner_gap")   # ring Activ to the LV devices' Activ
        self.link = n("rail_link_width")     # M1 joining shifter and driver rails at the cut
        self.pitch = self.stub_w + self.m1_sp
        self.tpitch = self.m2_w + self.m2_sp
        self.v_ext = self.via // 2 + self.via_end
        self.chan_m = self.v_ext + self.m1_sp        # track centre to the nearest row terminal


# ------------------------------------------------------------------------------------------------
# Device macro

PCELLS = {}   # model -> PCell name; filled from the kit


def make_macro(ly: db.Layout, dev: Dev, rail: str, R: Rules, pcells: dict, wf_nm: int | None = None) -> Macro:
    """One transistor in channel-up orientation: PCell + poly bar/gate contact + terminal bars."""
    pname = pcells.get(dev.model)
    if pname is None:
        raise ZapError(f"kits/sg13g2.yaml layout.pcells: no PCell for model {dev.model} ({dev.name})")
    wf = wf_nm if wf_nm is not None else drawn_wf(dev.w, dev.nf, R.grid)
    l = drawn_l(dev.l, R.grid)
    params = {"w": f"{wf * dev.nf / 1000:.4f}u", "l": f"{l / 1000:.4f}u", "ng": str(dev.nf)}
    cell = ly.create_cell(pname, "SG13_dev", params)
    if cell is None:
        raise ZapError(f"SG13_dev PCell {pname} refused {params} ({dev.name})")
    L = lambda k: ly.layer(*LAYERS[k])  # noqa: E731
    act = db.Region(cell.begin_shapes_rec(L("Activ"))).bbox()
    stripes = sorted((p.bbox() for p in db.Region(cell.begin_shapes_rec(L("Metal1"))).merged().each()),
                     key=lambda b: b.left)
    polys = sorted((p.bbox() for p in db.Region(cell.begin_shapes_rec(L("GatPoly"))).merged().each()),
                   key=lambda b: b.left)
    if len(stripes) != dev.nf + 1 or len(polys) != dev.nf:
        raise ZapError(f"PCell {pname} {params}: expected {dev.nf + 1} S/D stripes and {dev.nf} gates, "
                       f"got {len(stripes)} and {len(polys)} ({dev.name})")
    conts = db.Region(cell.begin_shapes_rec(L("Cont")))
    if any(not conts.interacting(db.Region(st)).count() for st in stripes):
        raise ZapError(f"PCell {pname} {params} drew an S/D stripe without contacts ({dev.name})")
    shapes = []
    # which stripe parity is the rail side (a MOS is symmetric: swap S/D names freely)
    par = {0: dev.s, 1: dev.d}
    if par[1] == rail and par[0] != rail:
        par = {0: dev.d, 1: dev.s}
    rail_par = [p for p in (0, 1) if par[p] == rail]
    chan_par = [p for p in (0, 1) if par[p] != rail]
    if dev.g == rail:
        raise ZapError(f"{dev.name}: gate on the row rail {rail} is not supported by the generator")
    s_top = max(st.top for st in stripes)
    s_bot = min(st.bottom for st in stripes)
    py1 = max(p.top for p in polys)
    # gate: poly bar over the finger ends, one contact at its left end
    bar0 = py1 - 20
    cx1 = stripes[0].left - R.m1_sp - R.m1_end
    cx0 = cx1 - R.cont
    cy0 = bar0 + R.poly_cont
    shapes.append(("Cont", B(cx0, cy0, cx1, cy0 + R.cont)))
    shapes.append(("GatPoly", B(cx0 - R.poly_cont, bar0, polys[-1].right, bar0 + R.cont + 2 * R.poly_cont)))
    pad = B(cx0 - R.m1_end, cy0 - R.m1_end, cx1 + R.m1_end, cy0 + R.cont + R.m1_end)
    shapes.append(("Metal1", pad))
    terms = [Term(dev.g, pad.center().x, pad.center().x, pad.top, "g")]
    bars = {"g": pad}
    edge = pad.top
    # channel-side bar for the odd (or the only non-rail) parity
    far = False
    riser = None
    if 1 in chan_par or (0 in chan_par and 1 not in chan_par):
        p = 1 if 1 in chan_par else 0
        group = stripes[p::2]
        db0 = max(st.top for st in stripes[(1 - p)::2]) + R.bar_gap if len(stripes) > 1 else s_top + R.bar_gap
        # the bar runs over the whole device (it clears the other stripes' ends by bar_gap), so the
        # stub can drop anywhere along it; it keeps M1 space to the gate pad
        dbar = B(max(stripes[0].left, pad.right + R.m1_sp), db0, stripes[-1].right, db0 + R.bar)
        shapes.append(("Metal1", dbar))
        for st in group:
            shapes.append(("Metal1", B(st.left, st.top - 10, st.right, db0 + 10)))
        half = R.stub_w // 2 - 30
        lo, hi = dbar.left + half, dbar.right - half
        if lo > hi:
            lo = hi = dbar.center().x
        terms.append(Term(par[p], lo, hi, dbar.top, "d"))
        bars["d"] = dbar
        edge = max(edge, dbar.top)
    if len(chan_par) == 2:
        # neither terminal on the rail: even stripes to a far-side bar + riser at the right
        far = True
        group = stripes[0::2]
        d_bot = min(st.bottom for st in stripes[1::2])
        sb1 = d_bot - R.bar_gap
        sb0 = sb1 - R.bar
        rx0 = stripes[-1].right + R.m1_sp
        if "d" in bars:     # the riser's stub one column pitch right of the drain bar's last stub
            rx0 = max(rx0, terms[-1].hi + R.pitch - R.bar // 2)
        rx0 += (-rx0) % 5
        riser = B(rx0, sb0, rx0 + R.bar, edge)
        shapes.append(("Metal1", riser))
        shapes.append(("Metal1", B(group[0].left, sb0, riser.right, sb1)))
        for st in group:
            shapes.append(("Metal1", B(st.left, sb0 + 10, st.right, st.bottom + 10)))
        terms.append(Term(par[0], riser.center().x, riser.center().x, riser.top, "s"))
        bars["s"] = riser
    rail_stripes = [st for p in rail_par for st in stripes[p::2]]
    core_x0 = min(pad.left - 0, cx0 - R.poly_cont, act.left)
    core_x1 = max(act.right, polys[-1].right, riser.right if riser else act.right)
    return Macro(dev, cell, dev.model.startswith("sg13_hv"), "pmos" in dev.model, shapes, terms,
                 rail_stripes, act, core_x0, core_x1, far, wf, bars, cell.bbox())


LAYERS = {}   # name -> (layer, datatype); filled from the kit


# ------------------------------------------------------------------------------------------------
# Block assembly

@dataclass
class Placed:
    m: Macro
    row: str          # 'b' (NMOS, channel up) or 't' (PMOS, mirrored)
    x: int            # x offset of the PCell origin
    ty: int = 0       # y offset (after mirroring for 't')
    cellname: str = ""

    def tr(self) -> db.Trans:
        return db.Trans(db.Trans.M0, self.x, self.ty) if self.row == "t" else db.Trans(0, False, self.x, self.ty)

    def gx(self, x):
        return self.x + x

    def gy(self, y):
        return self.ty - y if self.row == "t" else self.ty + y

    def gbox(self, b: db.Box) -> db.Box:
        return b.transformed(self.tr())


DRIVER_DEV = re.compile(r"M[NP]D\d+|M[NP]X")


class Conflict(Exception):
    def __init__(self, key, amount):
        super().__init__(f"{key} {amount}")
        self.key, self.amount = key, amount


class Block:
    """Collects shapes per (cell, layer) in block coordinates and writes the GDS."""

    def __init__(self, ly: db.Layout, names: dict):
        self.ly = ly
        self.names = names                # part -> cell name
        self.shapes = {}                  # (part, layer) -> list of Box/Polygon
        self.texts = []                   # (part, layer, text, Point)
        self.insts = []                   # (part, cell, Trans)
        self.cut = None                   # x of the shifter | driver boundary

    def add(self, part: str, layer: str, box: db.Box):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            return
        if part == "block":
            self.shapes.setdefault((part, layer), []).append(box)
            return
        if part == "auto":
            part = "shifter" if box.center().x < self.cut else "driver"
        if part == "split":
            # horizontal strips crossing the cut belong half to each cell
            if box.left < self.cut < box.right:
                self.add("shifter", layer, B(box.left, box.bottom, self.cut, box.top))
                self.add("driver", layer, B(self.cut, box.bottom, box.right, box.top))
                return
            part = "shifter" if box.center().x < self.cut else "driver"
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
    """Cont boxes in a row between x0 and x1 (centre line yc)."""
    return [B(x, yc - R.cont // 2, x + R.cont, yc + R.cont // 2) for x in _contact_starts(x0, x1, R)]


def _contacts_column(xc, y0, y1, R: Rules):
    """Cont boxes in a column between y0 and y1 (centre line xc)."""
    return [B(xc - R.cont // 2, y, xc + R.cont // 2, y + R.cont) for y in _contact_starts(y0, y1, R)]


def assemble(ly: db.Layout, topology: str, devs: list[Dev], rails: dict, R: Rules,
             pcells: dict, fault: str | None, fault_dev: str) -> tuple[Block, dict]:
    """Place, wire and collect the whole block. Returns the Block and a dict of facts."""
    names = {"shifter": f"{topology}_shifter", "driver": f"{topology}_driver", "block": topology}
    blk = Block(ly, names)
    vss, vddh, vddl = rails["VSS"], rails["VDDH"], rails["VDDL"]
    # the driver cell: the tapered stages and the dummy copy of stage 1 (driver.j2) that balances
    # the shifter node the driver does not use; the shifter cell: the shifter proper
    driver = [d for d in devs if DRIVER_DEV.fullmatch(d.name)]
    shifter = [d for d in devs if d not in driver]
    lv = [d for d in shifter if not d.model.startswith("sg13_hv")]
    hv_sh = [d for d in shifter if d.model.startswith("sg13_hv")]
    nstages = sum(1 for d in driver if re.fullmatch(r"MND\d+", d.name))

    def rail_of(d: Dev):
        if "pmos" in d.model:
            return vddh if d.model.startswith("sg13_hv") else vddl
        return vss

    for d in devs:
        if d.b != rail_of(d):
            raise ZapError(f"{d.name}: body on {d.b}, the generator ties {d.model} bodies to {rail_of(d)}")

    def wf_of(d):
        wf = drawn_wf(d.w, d.nf, R.grid)
        if fault == "wrong_width" and d.name == fault_dev:
            wf = drawn_wf(d.w * 0.8, d.nf, R.grid)
        return wf

    macros = {d.name: make_macro(ly, d, rail_of(d), R, pcells, wf_of(d)) for d in devs}
    if fault == "short_out":
        out_n = macros[f"MND{nstages}"]
        # the output stage's drain stripes also run to the VSS rail: OUT shorted to ground
        dst = [st for st in sorted((p.bbox() for p in db.Region(out_n.cell.begin_shapes_rec(
            ly.layer(*LAYERS["Metal1"]))).merged().each()), key=lambda b: b.left)][1::2]
        out_n.rail_stripes = out_n.rail_stripes + dst[:1]

    bot = lambda ds: [d for d in ds if "nmos" in d.model]  # noqa: E731
    top = lambda ds: [d for d in ds if "pmos" in d.model]  # noqa: E731
    if len(bot(lv)) != 1 or len(top(lv)) != 1:
        raise ZapError("the LV island expects one LV NMOS and one LV PMOS (the input inverter)")
    extra = {}     # (row, name) -> extra left gap from conflict resolution
    flipped = set()   # macros mirrored in x by conflict resolution
    mirrored = {}

    def M(name):
        if name not in flipped:
            return macros[name]
        if name not in mirrored:
            mirrored[name] = mirror_macro(macros[name])
        return mirrored[name]

    # ---------------- x placement
    def place_x():
        pl = {}
        mni, mpi = M(bot(lv)[0].name), M(top(lv)[0].name)
        ring_x0 = 0
        ring_x1 = ring_x0 + R.ring
        # LV devices: Activ at ring_in from the ring, LV n-well between
        a0 = ring_x1 + R.ring_in
        for m, row in ((mni, "b"), (mpi, "t")):
            pl[m.dev.name] = Placed(m, row, a0 - m.act.left + extra.get((row, m.dev.name), 0))
        lv_right = max(p.x + p.m.core_x1 for p in pl.values())
        lv_act_right = max(p.x + p.m.act.right for p in pl.values())
        ringr_x0 = max(lv_act_right + R.ring_in, lv_right + R.m1_sp)
        lvnw = (ring_x1 + R.nw_tap_lv, ringr_x0 - R.nw_tap_lv)
        xh = lvnw[1] + (R.well_gap if fault != "well_spacing" else R.well_gap * 2 // 3)
        ringr = (ringr_x0, ringr_x0 + R.ring)
        # HV shifter devices, rows packed independently from xh (everything of an NMOS inside the
        # thick oxide by TGO.a, PMOS Activ inside the HV n-well by NW.c1)
        cur = {"b": xh + R.tgo_act, "t": xh}
        amin = {"b": xh + R.tgo_act, "t": xh + R.nw_enc_hv}

        def put(d, row):
            m = M(d.name)
            x = max(cur[row] - m.core_x0, amin[row] - m.act.left) + extra.get((row, d.name), 0)
            x += (-x) % 5
            pl[d.name] = Placed(m, row, x)
            cur[row] = x + m.core_x1 + R.dev_gap

        for d in bot(hv_sh):
            put(d, "b")
        for d in top(hv_sh):
            put(d, "t")
        # the cut between shifter and driver clears every device's own PCell wells and oxide and
        # leaves room for the M1 rail links (link + M1 space each side)
        half = R.link // 2 + R.m1_sp + 10
        sh = [pl[d.name] for d in hv_sh]
        cut = max(max(p.x + p.m.core_x1 + half, p.x + p.m.cbox.right) for p in sh)
        cut += (-cut) % 5
        cur = {"b": cut + half, "t": cut + half}
        # the first driver stage's PCell extents (well, oxide) stay right of the cut
        columns = ([("MNX", "MPX")] if "MNX" in macros else []) + \
            [(f"MND{k}", f"MPD{k}") for k in range(1, nstages + 1)]
        n1, p1 = (M(c) for c in columns[0])
        amin = {"b": cut - n1.cbox.left + n1.act.left, "t": cut - p1.cbox.left + p1.act.left}
        byname = {d.name: d for d in driver}
        for nn, pp in columns:
            s = max(cur.values())
            cur = {"b": s, "t": s}
            put(byname[nn], "b")
            put(byname[pp], "t")
        x_end = max(p.x + max(p.m.core_x1, p.m.act.right + R.nw_enc_hv) for p in pl.values())
        x_end = max(x_end, max(cur.values()))
        x_end += (-x_end) % 5
        return pl, dict(ring=(ring_x0, ring_x1), ringr=ringr, lvnw=lvnw, xh=xh, cut=cut, x_end=x_end)

    # ---------------- y placement and channel routing (iterate on stub conflicts)
    # One channel for the block; each part (shifter, driver) has its own row heights around it, so
    # the shifter cell does not inherit the height of the driver's output stage.
    part_of = {d.name: ("driver" if d in driver else "shifter") for d in devs}
    parts = ("shifter", "driver")
    gap = {(pt, row): row_gap(R, any(macros[d.name].far for d in devs
                                        if part_of[d.name] == pt and ("nmos" in d.model) == (row == "b")))
           for pt in parts for row in "bt"}
    for attempt in range(500):
        pl, X = place_x()
        blk.cut = X["cut"]
        r = R.rail
        bots = [p for p in pl.values() if p.row == "b"]
        tops = [p for p in pl.values() if p.row == "t"]
        lift_b = {pt: max(t.edge - p.m.act.bottom for p in bots if part_of[p.m.dev.name] == pt
                          for t in p.m.terms) for pt in parts}
        E_b = max(lift_b[pt] + gap[pt, "b"] + r for pt in parts)
        E_b += (-E_b) % 5
        y_nb = {pt: E_b - lift_b[pt] for pt in parts}
        for p in bots:
            p.ty = y_nb[part_of[p.m.dev.name]] - p.m.act.bottom
        # stubs and columns
        stubs = []
        for p in pl.values():
            for t in p.m.terms:
                stubs.append((t.net, p.row, p.x + t.lo, p.x + t.hi, p, t))
        try:
            cols = _assign_columns(stubs, R)
        except Conflict as c:
            # first try the macro mirrored (gate contact on its other side), then shift it right
            if c.key[1] not in flipped:
                flipped.add(c.key[1])
            else:
                extra[c.key] = extra.get(c.key, 0) + c.amount
            continue
        tracks = _assign_tracks(cols, R)
        ntr = max(tracks.values()) + 1 if tracks else 1
        E_t = E_b + 2 * R.chan_m + (ntr - 1) * R.tpitch
        lift_t = {pt: max(t.edge - p.m.act.bottom for p in tops if part_of[p.m.dev.name] == pt
                          for t in p.m.terms) for pt in parts}
        # well rules between the rows (NMOS Activ | n-well | PMOS Activ), over the whole block
        while True:
            y_pt = {pt: E_t + lift_t[pt] for pt in parts}
            ok = True
            for hv in (True, False):
                nb = [p for p in bots if p.m.hv == hv]
                tp = [p for p in tops if p.m.hv == hv]
                enc = R.nw_enc_hv if hv else R.nw_enc_lv
                n_top = max(p.ty + p.m.act.top for p in nb)
                p_bot = min(y_pt[part_of[p.m.dev.name]] - p.m.act.height() for p in tp)
                if p_bot - n_top < 2 * enc:
                    E_t += 2 * enc - (p_bot - n_top)
                    ok = False
            if ok:
                break
        E_t += (-E_t) % 5
        y_pt = {pt: E_t + lift_t[pt] for pt in parts}
        for p in tops:
            p.ty = y_pt[part_of[p.m.dev.name]] + p.m.act.bottom
        break
    else:
        raise ZapError(f"{topology}: could not resolve stub conflicts in the channel")

    facts = dict(X)
    facts.update(E_b=E_b, E_t=E_t, tracks=ntr)
    _draw(blk, pl, X, R, cols, tracks, E_b, y_nb, y_pt, gap, part_of, nstages)
    return blk, facts


def row_gap(R: Rules, far: bool) -> int:
    """Activ edge of a row to its tap rail: implant spacing (pSD.j1 / pSD.i1 + pSD.d1), or room for
    a far-side source bar (bar_gap + bar + M1 space) when a device of the row needs one."""
    g = max(R.psd_enc + R.psd_gate_hv, R.psd_pfet_hv + R.psd_ntap + 20)
    if far:
        g = max(g, R.bar_gap + R.bar + R.m1_sp)
    return g


def _clash(x1, s1, x2, s2, R: Rules) -> bool:
    """Two stub columns collide: different nets closer than the pitch, or the same net in the same
    row closer than the pitch but not on one column (stubs of one net from opposite rows are bridged
    at their track)."""
    dx = abs(x1 - x2)
    if dx >= R.pitch:
        return False
    if s1[0] != s2[0]:
        return True
    return s1[1] == s2[1] and dx != 0


def _assign_columns(stubs, R: Rules) -> dict:
    """One x per stub (see _clash), earliest-deadline greedy: stubs by the right end of their range,
    each at the leftmost free x (or on a column its net already has). Raises Conflict naming the
    macro to shift right: a PMOS-row macro when a PMOS stub is involved (one row stays put, so the
    shifts cannot cycle), else the NMOS macro of the stub that found no room."""
    chosen = []     # (x, stub)
    out = {}
    for s in sorted(stubs, key=lambda s: (s[3], s[2])):
        lo, hi = s[2], s[3]
        same = [x for x, o in chosen if o[0] == s[0] and lo <= x <= hi
                and not any(_clash(x2, o2, x, s, R) for x2, o2 in chosen)]
        pick = same[0] if same else None
        x = lo + (-lo) % 5
        while pick is None and x <= hi:
            hits = [x2 for x2, o2 in chosen if _clash(x2, o2, x, s, R)]
            if not hits:
                pick = x
            else:
                x = max(hits) + R.pitch
                x += (-x) % 5
        if pick is None:
            blockers = [o for x2, o in chosen if lo - R.pitch < x2 < hi + R.pitch
                        and (o[0] != s[0] or o[1] == s[1])]
            mover = s
            if s[1] != "t":
                tops = [o for o in blockers if o[1] == "t"]
                if tops:
                    mover = max(tops, key=lambda o: o[2])
            if mover[4] is s[4] and all(o[4] is s[4] for o in blockers) and blockers:
                raise ZapError(f"{s[4].m.dev.name}: two terminals of one device collide in the channel")
            raise Conflict((mover[1], mover[4].m.dev.name), R.pitch // 2)
        chosen.append((pick, s))
        out[id(s[5]), s[4].m.dev.name] = (pick, s)
    return out


def _assign_tracks(cols: dict, R: Rules) -> dict:
    """Left-edge packing of the nets' M2 spans into tracks."""
    span = {}
    for (x, s) in cols.values():
        a, b = span.get(s[0], (x, x))
        span[s[0]] = (min(a, x), max(b, x))
    tr_end = []
    out = {}
    for net, (a, b) in sorted(span.items(), key=lambda kv: kv[1][0]):
        a, b = a - R.v_ext - 300, b + R.v_ext + 300
        for i, e in enumerate(tr_end):
            if e + R.m2_sp <= a:
                tr_end[i] = b
                out[net] = i
                break
        else:
            tr_end.append(b)
            out[net] = len(tr_end) - 1
    return out


def _draw(blk: Block, pl: dict, X: dict, R: Rules, cols, tracks, E_b, y_nb, y_pt, gap, part_of, nstages):
    r = R.rail
    ring, ringr, lvnw = X["ring"], X["ringr"], X["lvnw"]
    xh, x_end, cut = X["xh"], X["x_end"], blk.cut
    # ---- devices
    for name, p in pl.items():
        part = part_of[name]
        tr = p.tr() * db.Trans(db.Trans.M90, 0, 0) if p.m.mx else p.tr()
        blk.insts.append((part, p.m.cell, tr))
        for layer, b in p.m.shapes:
            blk.add(part, layer, p.gbox(b))
    # ---- per part: rails, HV n-well, thick oxide, PMOS pSD row
    span = {"shifter": (xh, cut), "driver": (cut, x_end)}
    yb, yt = {}, {}
    ys_of = {}      # layer -> part -> (y0, y1) of its rectangle that meets the cut
    e = R.nw_enc_hv
    # n-well and PMOS pSD row share one bottom edge over the block: where the parts meet, their
    # union is an L, never a Z (whose neck breaks NW.a/b and the deck's generated nBuLay, NBL.b)
    hv_tops = [p for p in pl.values() if p.row == "t" and p.m.hv]
    low = min(y_pt[part_of[p.m.dev.name]] - p.m.act.height() for p in hv_tops)
    nw_bot = low - e
    psd_bot = low - R.psd_pfet_hv
    for pt, (x0, x1) in span.items():
        yb[pt] = y_nb[pt] - gap[pt, "b"] - r          # VSS ptap rail bottom
        yt[pt] = y_pt[pt] + gap[pt, "t"]              # VDDH ntap rail bottom
        a0 = x0 + e
        a1 = x1 - e
        nw_top = yt[pt] + r + e
        tops = [p for p in pl.values() if p.row == "t" and p.m.hv and part_of[p.m.dev.name] == pt]
        blk.add(pt, "Activ", B(a0, yb[pt], a1, yb[pt] + r))
        blk.add(pt, "pSD", B(a0 - R.psd_enc, yb[pt] - R.psd_enc, a1 + R.psd_enc, yb[pt] + r + R.psd_enc))
        blk.add(pt, "Activ", B(a0, yt[pt], a1, yt[pt] + r))
        blk.add(pt, "Metal1", B(a0, yt[pt], a1, yt[pt] + r))
        for yc in (yb[pt] + r // 2, yt[pt] + r // 2):
            for c in _contacts_along(a0 + R.cont_act, a1 - R.cont_act, yc, R):
                blk.add(pt, "Cont", c)
        blk.add(pt, "NWell", B(x0, nw_bot, x1, nw_top))
        blk.add(pt, "ThickGateOx", B(x0, yb[pt] - R.psd_enc - R.tgo_act, x1, nw_top))
        ys_of.setdefault("NWell", {})[pt] = (nw_bot, nw_top)
        ys_of.setdefault("ThickGateOx", {})[pt] = (yb[pt] - R.psd_enc - R.tgo_act, nw_top)
        px0 = min(p.x + p.m.act.left for p in tops) - R.psd_enc - 150 if pt == "shifter" else x0
        px1 = x1 if pt == "shifter" else max(p.x + p.m.act.right for p in tops) + R.psd_enc + 150
        blk.add(pt, "pSD", B(px0, psd_bot, px1, y_pt[pt] + R.psd_pfet_hv))
        ys_of.setdefault("pSD", {})[pt] = (psd_bot, y_pt[pt] + R.psd_pfet_hv)
    # the thick oxide's bottom follows each part's VSS rail: where the two rectangles meet at the
    # cut with different heights, a column over both ranges keeps the union free of necks (TGO.e/f)
    for layer, half in (("ThickGateOx", e),):
        (a0, a1), (b0, b1) = ys_of[layer]["shifter"], ys_of[layer]["driver"]
        if (a0, a1) != (b0, b1):
            blk.add("shifter", layer, B(cut - half, min(a0, b0), cut, max(a1, b1)))
            blk.add("driver", layer, B(cut, min(a0, b0), cut + half, max(a1, b1)))
    # VSS M1 rail: LV ring bottom through the shifter to the cut, driver's from the cut; VDDH the
    # same; an M1 link at the cut joins rails of different heights
    h = R.link // 2
    ys, yd = yb["shifter"], yb["driver"]
    blk.add("shifter", "Metal1", B(ring[0], ys, cut, ys + r))
    blk.add("driver", "Metal1", B(cut, yd, x_end - e, yd + r))
    blk.add("shifter", "Metal1", B(cut - h, min(ys, yd), cut, max(ys, yd) + r))
    blk.add("driver", "Metal1", B(cut, min(ys, yd), cut + h, max(ys, yd) + r))
    ys, yd = yt["shifter"], yt["driver"]
    blk.add("shifter", "Metal1", B(xh + e, ys, cut, ys + r))
    blk.add("driver", "Metal1", B(cut, yd, x_end - e, yd + r))
    blk.add("shifter", "Metal1", B(cut - h, min(ys, yd), cut, max(ys, yd) + r))
    blk.add("driver", "Metal1", B(cut, min(ys, yd), cut + h, max(ys, yd) + r))
    # ---- LV island: closed p+ guard ring (VSS) round the LV n-well and the VDDL ntap rail
    lv_t = next(p for p in pl.values() if p.row == "t" and not p.m.hv)
    y0 = yb["shifter"]
    v0, v1 = yt["shifter"], yt["shifter"] + r                   # VDDL rail at the VDDH rail's height
    lv_nw_top = v1 + R.nw_tap_lv
    ring_top0 = lv_nw_top + R.nw_tap_lv
    ring_top1 = ring_top0 + R.ring
    rx0, rx1 = ring[0], ringr[1]
    for b in (B(rx0, y0, rx1, y0 + r), B(rx0, ring_top0, rx1, ring_top1),
              B(rx0, y0, ring[1], ring_top1), B(ringr[0], y0, rx1, ring_top1)):
        blk.add("shifter", "Activ", b)
        blk.add("shifter", "Metal1", b)
    outer = B(rx0 - R.psd_enc, y0 - R.psd_enc, rx1 + R.psd_enc, ring_top1 + R.psd_enc)
    inner = B(ring[1] + R.psd_enc, y0 + r + R.psd_enc, ringr[0] - R.psd_enc, ring_top0 - R.psd_enc)
    for poly in (db.Region(outer) - db.Region(inner)).each():
        blk.shapes.setdefault(("shifter", "pSD"), []).append(poly)
    for yc in (y0 + r // 2, (ring_top0 + ring_top1) // 2):
        for c in _contacts_along(rx0 + R.cont_act, rx1 - R.cont_act, yc, R):
            blk.add("shifter", "Cont", c)
    for xc in ((ring[0] + ring[1]) // 2, (ringr[0] + ringr[1]) // 2):
        for c in _contacts_column(xc, y0 + r + R.cont_sp + 40, ring_top0 - R.cont_sp - 40, R):
            blk.add("shifter", "Cont", c)
    lv_nw_bot = y_pt["shifter"] - lv_t.m.act.height() - R.nw_enc_lv
    blk.add("shifter", "NWell", B(lvnw[0], lv_nw_bot, lvnw[1], lv_nw_top))
    va0, va1 = lvnw[0] + R.nw_tap_lv, lvnw[1] - R.nw_tap_lv
    blk.add("shifter", "Activ", B(va0, v0, va1, v1))
    blk.add("shifter", "Metal1", B(va0, v0, va1, v1))
    for c in _contacts_along(va0 + R.cont_act, va1 - R.cont_act, (v0 + v1) // 2, R):
        blk.add("shifter", "Cont", c)
    # ---- rail-side stripes
    for name, p in pl.items():
        part = part_of[name]
        for st in p.m.rail_stripes:
            g = p.gbox(st)
            if p.row == "b":
                blk.add(part, "Metal1", B(g.left, yb[part] + r - 10, g.right, g.bottom + 10))
            else:
                blk.add(part, "Metal1", B(g.left, g.top - 10, g.right, yt[part] + 10))
    # ---- channel: stubs, vias, tracks
    tr_y = {net: E_b + R.chan_m + i * R.tpitch for net, i in tracks.items()}
    span = {}
    xs = {}
    h = R.stub_w // 2
    for (x, s) in cols.values():
        net, row, _, _, p, t = s
        part = part_of[p.m.dev.name]
        ytr = tr_y[net]
        ey = p.gy(t.edge)
        if row == "b":
            blk.add(part, "Metal1", B(x - h, ey - 100, x + h, ytr + R.v_ext))
        else:
            blk.add(part, "Metal1", B(x - h, ytr - R.v_ext, x + h, ey + 100))
        xs.setdefault(net, []).append((x, part))
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    v = R.via // 2
    for net, lst in xs.items():
        ytr = tr_y[net]
        lst.sort()
        clusters = []
        for x, part in lst:
            if clusters and x - clusters[-1][-1][0] < R.pitch:
                clusters[-1].append((x, part))
            else:
                clusters.append([(x, part)])
        for cl in clusters:
            x0, part = cl[0]
            blk.add(part, "Via1", B(x0 - v, ytr - v, x0 + v, ytr + v))
            if cl[-1][0] != x0:
                blk.add(part, "Metal1", B(x0 - h, ytr - R.v_ext, cl[-1][0] + h, ytr + R.v_ext))
    for net, (a, b) in span.items():
        ytr = tr_y[net]
        a, b = a - R.v_ext, b + R.v_ext
        if b - a < 700:
            a, b = (a + b) // 2 - 350, (a + b) // 2 + 350
        blk.add("split", "Metal2", B(a, ytr - R.m2_w // 2, b, ytr + R.m2_w // 2))

    # ---- pins in the block cell (M1 + pin + label): nets crossing the shifter | driver cells are
    # only whole at the top, where the LVS names them
    def pin(net, box):
        for layer in ("Metal1", "Metal1_pin"):
            blk.shapes.setdefault(("block", layer), []).append(box)
        blk.text("block", "Metal1_text", net, box.center())

    pin("VSS", B(ring[0], y0, ring[1] + 400, y0 + r))
    pin("VDDL", B(va0, v0, va1, v1))
    pin("VDDH", B(x_end - e - 800, yt["driver"], x_end - e, yt["driver"] + r))
    lv_b = next(p for p in pl.values() if p.row == "b" and not p.m.hv)
    pin("IN", lv_b.gbox(lv_b.m.bars["g"]))
    outn, outp = pl[f"MND{nstages}"], pl[f"MPD{nstages}"]
    pin("OUT", outn.gbox(outn.m.bars["d"]))
    # driver output terminal markers (kits/<kit>.yaml markers) on the output stage's metal
    for p in (outn, outp):
        blk.add("driver", "mark_OUT", p.gbox(p.m.bars["d"]))
    blk.add("driver", "mark_VSS", B(outn.x + outn.m.act.left, yb["driver"], outn.x + outn.m.act.right,
                                    yb["driver"] + r))
    blk.add("driver", "mark_VDDH", B(outp.x + outp.m.act.left, yt["driver"], outp.x + outp.m.act.right,
                                     yt["driver"] + r))


def write_gds(blk: Block, path, L: dict) -> dict:
    """Create shifter, driver and block cells (block = both instances), write GDS; return areas um^2."""
    ly = blk.ly
    cells = {part: ly.create_cell(name) for part, name in blk.names.items()}
    for (part, layer), shapes in blk.shapes.items():
        li = ly.layer(*L[layer])
        reg = db.Region()
        for s in shapes:
            reg.insert(s)
        cells[part].shapes(li).insert(reg.merged())
    for part, layer, s, pt in blk.texts:
        cells[part].shapes(ly.layer(*L[layer])).insert(db.Text(s, db.Trans(pt)))
    for part, cell, tr in blk.insts:
        cells[part].insert(db.CellInstArray(cell.cell_index(), tr))
    top = cells["block"]
    for part in ("shifter", "driver"):
        top.insert(db.CellInstArray(cells[part].cell_index(), db.Trans()))
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.format = "GDS2"
    opt.select_all_cells()
    tmp = str(path) + ".tmp"
    ly.write(tmp, opt)
    os.replace(tmp, path)
    um2 = lambda c: c.dbbox().area()  # noqa: E731
    return {"shifter": um2(cells["shifter"]), "driver": um2(cells["driver"]), "block": um2(top)}
