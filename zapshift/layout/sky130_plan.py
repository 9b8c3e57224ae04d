"""Floorplan and wiring of the SKY130 block, as plain rectangles for Magic to draw.

The flow a designer would walk, for any sizing record:
  1. the block's devices and nets come from the rendered netlist (templates/blocks/*.j2);
  2. every transistor is a Magic-generated device cell with its own guard ring (NMOS: p-tap ring
     at VSS, PMOS: n-tap ring at the body supply); each cell's rows abut ring to ring, sharing sides;
  3. two rows per cell: NMOS below (rings on the VSS rail), PMOS above (rings on the VDD rail),
     gates contacted towards a routing channel between the rows;
  4. the LV input inverter sits in an island closed by its own p-tap guard ring, 2 um of HV-to-LV
     n-well spacing away from the HV devices;
  5. wiring: source/drain fingers strapped by metal2 bars inside each device (metal1 straight to
     the ring rail when the terminal is the rail; a second strap on a finger too short for two runs
     its columns on in metal1 past the diffusion, towards the rail), metal1 gate bars; metal1
     (gates) and metal3 (sources/drains) drop into the channel, where each net has a metal2 track;
  6. the block places the shifter cell and the driver cell side by side (bottom rails aligned) and
     joins the rails and the shifter output with a few block-level wires.
All coordinates are Magic internal units (0.005 um).
"""
from dataclasses import dataclass, field

from .. import ZapError
from ..kit import Kit
from ..netlist import render_block
from .sky130_devices import DevGeom, Rect, ensure_devices, iu, spec_for

# Metal stack design values (iu), from the Magic sky130A DRC deck
V1 = 52          # via1 tile (0.26)
V1X = 6          # metal over via1 in one direction (0.03)
V2 = 56          # via2 tile (0.28)
V2X = 9          # metal2 over via2 in one direction (0.045)
M3W = 66         # metal3 width around via2 (0.28 + 2 * 0.025)
M1W, M1S = 52, 28
M2W, M2S = 60, 28
M3S = 60
MCON = 34        # mcon strip on a guard ring line (0.17)
TAP_MV = 58      # generator's MV tap ring width (0.17 contact + 2 * 0.06)
LI_RING = 34     # generator's ring local interconnect width


@dataclass
class Dev:
    name: str
    role: str
    d: str
    g: str
    s: str
    b: str
    size: dict
    cell: str = ""
    geom: DevGeom | None = None
    x: int = 0               # origin of the device cell in its parent
    y: int = 0

    def ring(self) -> Rect:
        r = self.geom.ring
        return (r[0] + self.x, r[1] + self.y, r[2] + self.x, r[3] + self.y)

    def at(self, r: Rect) -> Rect:
        return (r[0] + self.x, r[1] + self.y, r[2] + self.x, r[3] + self.y)

    @property
    def nmos(self) -> bool:
        return self.role.endswith("nmos")


@dataclass
class Cell:
    name: str
    devs: list = field(default_factory=list)
    rects: list = field(default_factory=list)       # (layer, rect)
    labels: list = field(default_factory=list)      # {text, layer, rect, port}
    rings: list = field(default_factory=list)       # LV island guard rings: centre-line rects
    bbox: Rect = (0, 0, 0, 0)
    rails: dict = field(default_factory=dict)       # 'VSS', 'VDDH': rail rects (for the block joins)
    marks: dict = field(default_factory=dict)       # terminal -> rect (driver output stage)
    uses: list = field(default_factory=list)        # subcells: {cell, x, y, inst}
    router: "Router | None" = None

    def add(self, layer: str, r: Rect):
        x0, y0, x1, y1 = r
        if x1 <= x0 or y1 <= y0:
            raise ZapError(f"layout {self.name}: empty {layer} rectangle {r}")
        self.rects.append((layer, (x0, y0, x1, y1)))


def parse_block(kit: Kit, rec: dict) -> list[Dev]:
    """Devices and their nets from the rendered block netlist (the one connectivity source)."""
    roles = {kit.device(r)["model"]: r for r in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")}
    devs = []
    for line in render_block(kit, rec).splitlines():
        if not line.startswith("X"):
            continue
        f = line.split()
        name, (d, g, s, b), model = f[0][1:], f[1:5], f[5]
        kv = dict(t.split("=") for t in f[6:])
        devs.append(Dev(name, roles[model], d, g, s, b,
                        {"w": float(kv["w"]), "l": float(kv["l"]), "nf": int(kv["nf"])}))
    return devs


def rail_of(dev: Dev) -> str:
    return {"lv_nmos": "VSS", "hv_nmos": "VSS", "lv_pmos": "VDDL", "hv_pmos": "VDDH"}[dev.role]


class Router:
    """Channel router of one cell: a metal2 track per net, metal1 (gates) and metal3 (sources and
    drains) drops from the devices. Pins are declared with their x range first (track assignment
    needs no y), and get their y when the devices are wired."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.pins: list[dict] = []
        self.extend: dict = {}        # net -> 'left'|'right': run the track to the cell edge

    def pin(self, net: str, dev: Dev, kind: str, layer: str, xr: tuple[int, int]):
        self.pins.append({"net": net, "dev": dev, "kind": kind, "layer": layer, "xr": xr, "y": None})

    def set_y(self, dev: Dev, kind: str, y: int):
        for p in self.pins:
            if p["dev"] is dev and p["kind"] == kind:
                p["y"] = y

    def assign(self, edges: tuple[int, int]) -> int:
        """Left-edge track assignment; returns the number of tracks."""
        nets: dict[str, tuple[int, int]] = {}
        for p in self.pins:
            a, b = p["xr"]
            lo, hi = nets.get(p["net"], (a, b))
            nets[p["net"]] = (min(lo, a), max(hi, b))
        for net, side in self.extend.items():
            lo, hi = nets[net]
            nets[net] = (edges[0], hi) if side == "left" else (lo, edges[1])
        tracks: list[list] = []
        self.track_of: dict[str, int] = {}
        gap = M2S + 100
        for net, (lo, hi) in sorted(nets.items(), key=lambda kv: kv[1][0]):
            for t, used in enumerate(tracks):
                if all(hi + gap < u0 or lo > u1 + gap for u0, u1 in used):
                    used.append((lo, hi))
                    self.track_of[net] = t
                    break
            else:
                tracks.append([(lo, hi)])
                self.track_of[net] = len(tracks) - 1
        self.nets = nets
        return len(tracks)

    def height(self) -> int:
        return max(self.track_of.values(), default=-1) * (M2W + M2S) + M2W

    def draw(self, ch_lo: int):
        c = self.cell
        self.ty = {n: ch_lo + M2W // 2 + t * (M2W + M2S) for n, t in self.track_of.items()}
        self.track_rect = {}
        for net, (lo, hi) in self.nets.items():
            y = self.ty[net]
            r = (lo - 40, y - M2W // 2, hi + 40, y + M2W // 2)
            if net in self.extend:
                r = (lo, r[1], r[2], r[3]) if self.extend[net] == "left" else (r[0], r[1], hi, r[3])
            c.add("metal2", r)
            self.track_rect[net] = r
        order = sorted(range(len(self.pins)), key=self._slack)
        for _ in range(len(self.pins) + 1):
            xs = self._place(order)
            if isinstance(xs, dict):
                break
            order.remove(xs)                # the pin that found no room goes first next time
            order.insert(0, xs)
        else:
            p = self.pins[xs]
            raise ZapError(f"layout {c.name}: no room to drop {p['dev'].name}.{p['kind']} ({p['net']}) "
                           f"to its channel track")
        for i, p in enumerate(self.pins):
            x, r, y = xs[i], self._drop(p, xs[i]), self.ty[p["net"]]
            c.add(p["layer"], r)
            if p["layer"] == "metal1":
                c.add("via1", (x - V1 // 2, y - V1 // 2, x + V1 // 2, y + V1 // 2))
            else:
                for yy in (p["y"], y):
                    c.add("via2", (x - V2 // 2, yy - V2 // 2, x + V2 // 2, yy + V2 // 2))

    def _slack(self, i: int) -> int:
        """Room left in a pin's x range once its device's other drops on the layer are in."""
        p = self.pins[i]
        w, sp = (M1W, M1S) if p["layer"] == "metal1" else (M3W, M3S)
        k = sum(q["dev"] is p["dev"] and q["layer"] == p["layer"] for q in self.pins)
        return p["xr"][1] - p["xr"][0] - k * w - (k - 1) * sp

    def _drop(self, p: dict, x: int) -> Rect:
        """The vertical drop of pin p at x: from its strap (y) to its net's track."""
        yf, y = p["y"], self.ty[p["net"]]
        if p["layer"] == "metal1":      # via1 landing at the track; the gate bar end needs no overhang
            ext = V1 // 2 + V1X
            y0, y1 = (min(yf, y) - ext, max(yf, y)) if y < yf else (min(yf, y), max(yf, y) + ext)
            return (x - M1W // 2, y0, x + M1W // 2, y1)
        return (x - M3W // 2, min(yf, y) - M3W // 2, x + M3W // 2, max(yf, y) + M3W // 2)

    def _place(self, order: list[int]) -> dict | int:
        """Greedy: each pin in turn takes the leftmost x clear of the drops placed before it.
        Returns pin index -> x, or the index of the first pin that found no room."""
        placed = {"metal1": [], "metal3": []}
        xs = {}
        for i in order:
            p = self.pins[i]
            half, sp = (M1W // 2, M1S) if p["layer"] == "metal1" else (M3W // 2, M3S)
            a, b = p["xr"]
            for x in range(a + half, b - half + 1, 2):
                r = self._drop(p, x)
                if all(r[2] + sp <= q[0] or r[0] >= q[2] + sp or r[3] + sp <= q[1] or r[1] >= q[3] + sp
                       for q in placed[p["layer"]]):
                    break
            else:
                return i
            placed[p["layer"]].append(r)
            xs[i] = x
        return xs


def inner(dev: Dev, margin: int = 40) -> tuple[int, int]:
    r = dev.ring()
    return r[0] + margin, r[2] - margin


def declare_pins(dev: Dev, router: Router, rail_nets: set):
    if dev.g in rail_nets:
        raise ZapError(f"layout: gate of {dev.name} on a rail ({dev.g}) is not supported")
    xr = inner(dev)
    router.pin(dev.g, dev, "G", "metal1", xr)
    for net, kind in ((dev.s, "S"), (dev.d, "D")):
        if net == rail_of(dev):
            continue
        if net in rail_nets:
            raise ZapError(f"layout: {dev.name} has a terminal on {net}, not its own row's rail")
        if kind == "D" and net == dev.s:
            continue
        router.pin(net, dev, kind, "metal3", (xr[0] + V2X + 10, xr[1] - V2X - 10))


def wire_device(c: Cell, dev: Dev, router: Router, fault: str | None = None):
    """Straps of one placed device: rail fingers to the ring rail, metal2 bars for the other
    nets, a metal1 gate bar; tells the router where its drops start."""
    g = dev.geom
    n = dev.nmos
    rail = dev.at(g.rail)
    cols = [dev.at(k) for k in g.columns]
    xr = inner(dev)
    gy0 = min(dev.at(k)[1] for k in g.gates)
    gy1 = max(dev.at(k)[3] for k in g.gates)
    c.add("metal1", (xr[0], gy0, xr[1], gy1))
    if dev.geom.spec.nf > 1:           # one gate: poly and li pads joined along the contact row
        c.add("poly", dev.at(g.gate_poly))
        c.add("locali", dev.at(g.gate_li))
    router.set_y(dev, "G", (gy0 + gy1) // 2)
    by_net: dict[str, list] = {}
    for i, col in enumerate(cols):
        by_net.setdefault(dev.s if i % 2 == 0 else dev.d, []).append(col)
    level = 0
    dev.bars = {}
    for net, cs in by_net.items():
        if net == rail_of(dev) or (fault == "short_out" and net == "OUT"):
            # straight to the ring rail, away from the channel (the planted fault does it to OUT)
            for col in cs:
                c.add("metal1", (col[0], rail[1], col[2], col[1]) if n else (col[0], col[3], col[2], rail[3]))
            if net == rail_of(dev):
                continue
        # strap levels step from the channel side towards the rail; a level past the end of the
        # columns (narrow fingers) is reached by running the columns on in metal1 into the free
        # space between diffusion and ring, short of the rail metal
        top, bot = min(k[3] for k in cs), max(k[1] for k in cs)
        step = level * (M2W + M2S)
        land = V1 // 2 + V1X
        yc = (top - land - step) if n else (bot + land + step)
        if (yc < rail[3] + M1S + land) if n else (yc > rail[1] - M1S - land):
            raise ZapError(f"layout: {dev.name} has no room between diffusion and ring for separate "
                           f"source and drain straps (w/nf {g.spec.wf} um)")
        level += 1
        for col in cs:
            xc = (col[0] + col[2]) // 2
            c.add("metal1", (xc - V1 // 2, yc - land, xc + V1 // 2, yc + land))
            c.add("via1", (xc - V1 // 2, yc - V1 // 2, xc + V1 // 2, yc + V1 // 2))
            if n and yc - land < col[1]:
                c.add("metal1", (col[0], yc - land, col[2], col[1]))
            elif not n and yc + land > col[3]:
                c.add("metal1", (col[0], col[3], col[2], yc + land))
        bar = (xr[0], yc - M2W // 2, xr[1], yc + M2W // 2)
        c.add("metal2", bar)
        dev.bars[net] = bar
        router.set_y(dev, "S" if net == dev.s else "D", yc)


def place_row(devs: list[Dev], x0: int, extra: int = 0) -> int:
    """Rings left to right from x0, sharing sides (`extra` apart, the gap filled by the caller);
    returns the row's right end."""
    x = x0
    for d in devs:
        r = d.geom.ring
        d.x = x - r[0]
        x += r[2] - r[0] + extra
    return x - extra


def layout_cell(c: Cell, nrow: list[Dev], prow: list[Dev], p: dict, rail_nets: set,
                extend: dict | None = None, island: tuple | None = None, fault: str | None = None):
    """Both rows of a cell (and the LV island if given): place, assign tracks, wire, draw rails."""
    router = Router(c)
    router.extend = extend or {}
    lv = list(island or ())
    alld = lv + nrow + prow
    for d in alld:
        d.cell = c.name
    # --- x: the island first, then the HV rows abutting ring to ring
    if lv:
        lv_n, lv_p = lv
        place_row([lv_n], 0)
        sp = iu(p["island_space"])
        lv_p.x = lv_n.ring()[0] + sp - lv_p.geom.bbox[0] + 40       # n-well clear of the island ring
        # island right side: past the LV n-well, and never within a tap spacing of the LV NMOS ring
        isl_right = max(lv_n.ring()[2] + 100, lv_p.x + lv_p.geom.bbox[2] + sp + 40)
        isl_right += (isl_right - lv_n.ring()[0]) % 2          # ring centre on the grid
        gap = iu(p["island_gap"] if fault != "well_spacing" else p["fault_island_gap"])
        hv_x0 = isl_right + gap
    else:
        hv_x0 = 0
    extra = iu(p["shared_tap"]) - TAP_MV
    n_end = place_row(nrow, hv_x0, extra)
    p_end = place_row(prow, hv_x0)
    x_lo = min(d.ring()[0] for d in alld)
    x_hi = max(n_end, p_end)
    for d in alld:
        declare_pins(d, router, rail_nets)
    router.assign((x_lo - 200, x_hi + 200))
    # --- y: NMOS ring bottoms on y = 0, channel, PMOS ring tops aligned
    for d in nrow + lv[:1]:
        d.y = -d.geom.ring[1]
    n_top = max(d.ring()[3] for d in nrow + lv[:1])
    ch_lo = n_top + iu(p["row_gap_n"])
    p_lo = ch_lo + router.height() + iu(p["row_gap_p"])
    y_top = p_lo + max(d.geom.height for d in prow)
    for d in prow:
        d.y = y_top - d.geom.ring[3]
    if lv:
        lv[1].y = p_lo - lv[1].geom.ring[1]
    # --- wiring
    for d in alld:
        wire_device(c, d, router, fault if c.name.endswith("_driver") and d is nrow[-1] else None)
    router.draw(ch_lo)
    # --- rails: VSS along the bottom ring line, VDDH along the PMOS ring tops
    rw = iu(p["rail_width"])
    vss = (x_lo, -rw + 23, x_hi, 23)
    c.add("metal1", vss)
    vddh = (hv_x0, y_top - 23, p_end, y_top + rw - 23)
    c.add("metal1", vddh)
    c.rails = {"VSS": vss, "VDDH": vddh}
    # one n-well over the whole PMOS row: rings of different heights leave no notches (nwell.8)
    nw = [d.at(d.geom.bbox) for d in prow]
    c.add("nwell", (min(b[0] for b in nw), min(b[1] for b in nw), max(b[2] for b in nw), max(b[3] for b in nw)))
    # ring-to-rail contacts (mcon) along each row's rail-side ring line
    mc = MCON // 2
    c.add("viali", (hv_x0 + 40, -mc, n_end - 40, mc))
    c.add("viali", (hv_x0 + 40, y_top - mc, p_end - 40, y_top + mc))
    # HV NMOS rings share one widened side, so the two devices' HVNTM stay 0.7 um apart (hvntm.2)
    for a, b in zip(nrow, nrow[1:]):
        top = min(a.ring()[3], b.ring()[3])
        c.add("mvpsd", (a.ring()[2] - TAP_MV // 2, -TAP_MV // 2, b.ring()[0] + TAP_MV // 2, top + TAP_MV // 2))
        c.add("locali", (a.ring()[2] - LI_RING // 2, -LI_RING // 2, b.ring()[0] + LI_RING // 2, top + LI_RING // 2))
    if lv:
        lv_n, lv_p = lv
        rp = lv_p.at(lv_p.geom.rail)
        c.rails["VDDL"] = (rp[0], rp[1], rp[2], rp[1] + rw)
        c.add("metal1", c.rails["VDDL"])
        c.add("viali", (rp[0] + 40, (rp[1] + rp[3]) // 2 - MCON // 2, rp[2] - 40, (rp[1] + rp[3]) // 2 + MCON // 2))
        # the island's closed p-tap guard ring (VSS): its bottom and left sides are the LV NMOS
        # ring's; it clears the LV n-well by island_space
        top = lv_p.y + lv_p.geom.bbox[3] + iu(p["island_space"]) + 40
        top += (top - lv_n.ring()[1]) % 2
        c.rings.append((lv_n.ring()[0], lv_n.ring()[1], isl_right, top))
    c.router = router
    return router


def cell_bbox(c: Cell) -> Rect:
    boxes = [r for _, r in c.rects] + [d.at(d.geom.bbox) for d in c.devs]
    boxes += [(r[0] - 60, r[1] - 60, r[2] + 60, r[3] + 60) for r in c.rings]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


def plan(kit: Kit, rec: dict, p: dict, fault: str | None = None) -> dict:
    """The whole block as cells of rectangles, device instances, rings and labels."""
    topo = rec["topology"]
    devs = parse_block(kit, rec)
    by = {d.name: d for d in devs}
    nst = len(rec["driver"])
    key = f"MND{nst}"
    drv_n = [by[f"MND{k}"] for k in range(1, nst + 1)]
    drv_p = [by[f"MPD{k}"] for k in range(1, nst + 1)]
    drv = set(id(d) for d in drv_n + drv_p)
    sh = [d for d in devs if id(d) not in drv and d.name not in ("MNI", "MPI")]
    s_n = [d for d in sh if d.nmos]
    s_p = [d for d in sh if not d.nmos]
    # ring sides shared in a row carry contacts once (from the left device); the LV NMOS shares its
    # left and bottom sides with the island ring
    flags = {id(by["MNI"]): (0, 0)}
    for row in (s_n, s_p, drv_n, drv_p):
        for k, d in enumerate(row):
            flags[id(d)] = (int(k == 0), 1)
    specs = {}
    for d in devs:
        scale = p["fault_width_scale"] if (fault == "wrong_width" and d.name == key) else 1.0
        specs[d.name] = spec_for(kit, d.role, d.size, scale, *flags.get(id(d), (1, 1)))
    geoms = ensure_devices(kit, list({s.name: s for s in specs.values()}.values()))
    for d in devs:
        d.geom = geoms[specs[d.name].name]
    link = by["MND1"].g                      # the shifter node that drives the driver
    shifter = Cell(f"{topo}_shifter", devs=[by["MNI"], by["MPI"]] + s_n + s_p)
    layout_cell(shifter, s_n, s_p, p, {"VSS", "VDDH", "VDDL"}, extend={link: "right"},
                island=(by["MNI"], by["MPI"]), fault=fault)
    driver = Cell(f"{topo}_driver", devs=drv_n + drv_p)
    layout_cell(driver, drv_n, drv_p, p, {"VSS", "VDDH"}, extend={link: "left"}, fault=fault)
    for c in (shifter, driver):
        c.bbox = cell_bbox(c)
        c.uses = [{"cell": d.geom.spec.name, "x": d.x, "y": d.y, "inst": f"X{d.name}"} for d in c.devs]
    # --- block: shifter at the origin, driver one HV-to-HV n-well spacing to its right
    dx = shifter.bbox[2] + iu(p["cell_gap"]) - driver.bbox[0]
    blk = Cell(topo)
    blk.uses = [{"cell": shifter.name, "x": 0, "y": 0, "inst": "Xshifter"},
                {"cell": driver.name, "x": dx, "y": 0, "inst": "Xdriver"}]
    mv = lambda r: (r[0] + dx, r[1], r[2] + dx, r[3])
    sv, dv = shifter.rails["VSS"], mv(driver.rails["VSS"])
    blk.add("metal1", (sv[2] - 10, max(sv[1], dv[1]), dv[0] + 10, min(sv[3], dv[3])))
    xm = (shifter.bbox[2] + driver.bbox[0] + dx) // 2
    sh_v, dr_v = shifter.rails["VDDH"], mv(driver.rails["VDDH"])
    rw = iu(p["rail_width"])
    blk.add("metal1", (sh_v[2] - 10, sh_v[1], xm + rw // 2, sh_v[3]))
    blk.add("metal1", (xm - rw // 2, min(sh_v[1], dr_v[1]), xm + rw // 2, max(sh_v[3], dr_v[3])))
    blk.add("metal1", (xm - rw // 2, dr_v[1], dr_v[0] + 10, dr_v[3]))
    st, dt = shifter.router.track_rect[link], mv(driver.router.track_rect[link])
    xl = xm - 100
    blk.add("metal2", (st[2] - 10, st[1], xl + M2W // 2, st[3]))
    blk.add("metal2", (xl - M2W // 2, min(st[1], dt[1]), xl + M2W // 2, max(st[3], dt[3])))
    blk.add("metal2", (xl - M2W // 2, dt[1], dt[0] + 10, dt[3]))
    # --- ports (block) on the metal they name
    vss_j = (sv[2], max(sv[1], dv[1]), dv[0], min(sv[3], dv[3]))
    out_t = mv(driver.router.track_rect["OUT"])
    blk.labels = [
        {"text": "IN", "layer": "metal2", "rect": shifter.router.track_rect["IN"], "port": 1},
        {"text": "OUT", "layer": "metal2", "rect": out_t, "port": 2},
        {"text": "VDDL", "layer": "metal1", "rect": shifter.rails["VDDL"], "port": 3},
        {"text": "VDDH", "layer": "metal1", "rect": (xm - rw // 2, min(sh_v[1], dr_v[1]), xm + rw // 2,
                                                      max(sh_v[3], dr_v[3])), "port": 4},
        {"text": "VSS", "layer": "metal1", "rect": vss_j, "port": 5},
    ]
    # --- driver output-stage terminal markers (GDS layers 201+, added after Magic)
    on, op = drv_n[-1], drv_p[-1]
    blk.marks = {"OUT": mv(on.bars["OUT"]), "VDDH": mv(op.at(op.geom.rail)), "VSS": mv(on.at(on.geom.rail))}
    return {"shifter": shifter, "driver": driver, "block": blk, "dx": dx}


def tcl_cells(cells: list[Cell]) -> list[dict]:
    """Cells in the shape the draw template wants (rings as centre + size in um)."""
    out = []
    for c in cells:
        rings = []
        for r in c.rings:
            rings.append({"cx": (r[0] + r[2]) // 2, "cy": (r[1] + r[3]) // 2,
                          "gw": f"{(r[2] - r[0]) * 0.005:.3f}", "gh": f"{(r[3] - r[1]) * 0.005:.3f}",
                          "inside": (r[0] - 120, r[1] - 120, r[2] + 120, r[3] + 120)})
        out.append({"name": c.name, "uses": c.uses, "rings": rings, "rects": c.rects, "labels": c.labels})
    return out
