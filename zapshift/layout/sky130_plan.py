"""Floorplan and wiring of the SKY130 block, as plain rectangles for Magic to draw.

Floorplan (one double row for the whole block, the driver beside the shifter):

      VDDH rail (metal1) on the top side of the PMOS ring
    +--------------------------------------------------------------------------------------+
    | PMOS row (one n-well, one n-tap ring):  shifter PMOS ... | driver PMOS ... | out PMOS |
    |   gates contacted below the diffusion, towards the channel                           |
    |--------------------------------------------------------------------------------------|
    | channel: one metal2 track per net (left-edge assignment); metal1 gate drops,     |OUT |
    | metal3 source/drain drops; under it the rings' channel-side tap lines            |strap
    |--------------------------------------------------------------------------------------|
    | LV island  | NMOS row (one p-tap ring): shifter NMOS ... | driver NMOS ... | out NMOS |
    | (own ring) |   gates contacted above the diffusion, towards the channel               |
    +--------------------------------------------------------------------------------------+
      VSS rail (metal1) on the bottom sides of the island ring and the NMOS ring

  1. devices and nets come from the rendered block netlist (templates/blocks/*.j2), the one
     connectivity source; every transistor is a Magic-generated device cell (no ring of its own)
     drawn with the record's fingers and finger width;
  2. devices of one type and rail share a row, a ring and a well: all HV NMOS in one p-tap ring on
     VSS, all HV PMOS in one n-well inside one n-tap ring on VDDH; within a row the devices sit one
     MV diffusion spacing apart, their diffusions aligned on the channel side;
  3. the LV devices (the input inverter; in an enable variant the enable gate MNA1/MNA2/MPA1/MPA2
     and the inverter) sit in one island at the left end of the NMOS row: a closed p-tap guard ring
     (project rule rules/guard_ring_sky130.yaml) around the LV PMOS in their n-well over their VDDL
     n-tap and the LV NMOS beside it, in one row, gates contacted above, ordered for the fewest
     channel tracks; the LV n-well keeps 2.0 um from the HV n-well (nwell.8). A device whose drops
     need more room than its columns span runs its strap bars on past them (and its neighbours
     move over);
  4. the shifter cell and the driver cell split the block at one x (prBoundary of each), so the
     driver sits beside the shifter and shares its rows, rings and channel; the two dummies go to
     whichever side leaves the least dead space;
  5. the output stage sits at the right end of both rows, right-aligned; its drains rise (NMOS) and
     fall (PMOS) in metal1 straight into the OUT strap, a metal1 rectangle of the hand-analysis width
     filling the channel above both devices; a metal2 plate over each output device collects the
     drain fingers beyond the strap (its height is held against the current it carries there);
     the output gates are contacted in local interconnect under the strap and in metal1 beside it;
  6. wiring of the other devices: source/drain fingers strapped by metal2 bars inside each device
     (metal1 straight to the rail when the terminal is the rail), metal1 gate bars; metal1 (gates)
     and metal3 (sources/drains) drop into the channel to their net's metal2 track;
  7. pins (netlist.BLOCK_PINS: IN OUT VDDL VDDH VSS, or IN EN OUT VDDL VDDH VSS) are metal1 labels
     (ports): VSS and VDDH on the rails, VDDL on the island's n-tap bar, IN (EN) on the gate bar of
     the LV NMOS the pin drives, OUT on the strap.

A bank (plan(..., channels=n), sky130_magic.build_bank) is n copies of the block in ONE cell on the
same double row: channel k's devices carry the suffix _k, its pins are IN<k> (EN<k>) OUT<k>, the
rails are shared; one NMOS ring, one PMOS n-well and ring, one VSS and one VDDH rail for all.

      +------------------------------------------------------------------------------------+
      | PMOS row:  [ch0 P ...  OUT0] [ch1 P ... OUT1] [ch2 ...] [ch3 ...]                   |
      |---------------------- one channel, one metal2 track per net ------------------------|
      | ONE LV ring:        | NMOS row: [ch0 N ... OUT0] [ch1 N ... OUT1] ...               |
      |  N3 P3 P2 N2 N1 P1 P0 N0 |  metal4 bus lines (island k >= 1 <-> channel k) over it   |
      +------------------------------------------------------------------------------------+

  - every channel's LV island sits in the one p-tap ring at the left, in reverse channel order
    (channel 0's next to the HV rows), every other island mirrored so that neighbours share an
    n-well; each n-well's VDDL bar climbs a via stack (under the PMOS whose drops start highest)
    to one metal4 VDDL line;
  - a net between channel k's island and its HV devices (k >= 1: IN/INB, or A/AB with enable) is
    routed as two channel nets, <net>@L over the island and <net> over the channel, each dropping
    in metal3 onto its own metal4 bus line (lines step down from under the channel); channel 0's
    run straight over the islands;
  - in a bank the shifter/driver cell split is dropped (one cell): each row of a channel runs on
    from its shifter part; the next channel starts bank_gap past the previous one's strap (plus
    room for its bus drops when that gives the smaller bank); the first PMOS row starts over the
    islands or further right, whichever of a few starts gives the smallest bank.
All coordinates are Magic internal units (0.005 um).
"""
import math
from dataclasses import dataclass, field
from itertools import islice, permutations

from .. import ZapError
from ..kit import Kit
from ..netlist import BLOCK_PINS, render_block
from .sky130_devices import IU, DevGeom, Rect, ensure_devices, iu, spec_for

# Metal stack design values (iu), from the Magic sky130A DRC deck
V1 = 52          # via1 tile (0.26)
V1X = 6          # metal over via1 in one direction (0.03)
V2 = 56          # via2 tile (0.28)
M3W = 66         # metal3 width around via2 (0.28 + 2 * 0.025)
M1W, M1S = 52, 28
M2W, M2S = 60, 28
M3S = 60
ORDERS_TRIED = 24  # shifter row orders tried (best channel density first) before giving up
BUCKET = 1024    # router: x bucket of placed drops (iu)
BANK_ORDERS_ROUTED = 2  # the same in a bank (4 x the pins), for each start of its first PMOS row
ORDERS_ROUTED = 6  # of those that route, the lowest channel wins
V3 = 64          # via3 tile (0.32: cut 0.2 + metal3 enclosure)
V3X = 8          # metal3 beyond a via3 tile in one direction (0.09 - 0.06, rounded up)
V2X = 10         # metal2 beyond a via2 tile in one direction (0.085 - 0.04, rounded up)
M4W, M4S = 68, 60  # metal4 bus lines of a bank (0.34 wide: via3 + 0.01 each side; 0.30 apart)
M3_LEN = 148     # metal3 drop length for the minimum area 0.24 um^2 (met3.6) at M3W
LAND = V1 // 2 + V1X                     # half height of a via1 landing on metal1
PITCH2 = M2W + M2S                       # metal2 strap level pitch
# Channel track pitches tried (the one giving the lower channel wins): the metal2 pitch, where a
# rising and a falling drop facing each other need two tracks between them, or one that keeps the
# via1 landings of facing metal1 drops on neighbouring tracks apart
PITCHES = (PITCH2, 2 * LAND + M1S)

# Taps and their spacings (iu), from the same deck (rule names in brackets)
TAP_MV, TAP_LV = 58, 34                  # MV tap (licon + 2 x 0.06), LV tap (licon) widths
CONT, LI_W = 34, 34                      # licon strip, local interconnect strip on a tap line
MCON = 34                                # mcon strip on a rail's tap line
MV_NDIFF_PTAP = 74                       # MV n-diffusion to MV p-tap 0.37 (diff/tap.15b)
MV_PDIFF_NTAP = 54                       # MV diffusion to MV tap 0.27 (diff/tap.3)
LV_DIFF_TAP = 54                         # LV diffusion to tap 0.27 (diff/tap.3)
LV_MV_TAP = 54                           # LV tap to MV tap 0.27 (diff/tap.3, LV to MV)
POLY_TAP = 11                            # poly to tap 0.055
PC_PTAP = 47                             # poly contact to p-tap 0.235 (licon.9 + psdm.5a)
PC_NTAP = 38                             # poly contact to n-tap 0.19 (licon.14)
WIDE_M = 56                              # metal1/metal2 wider than 3 um to unrelated metal 0.28 (met1.3b)
NTAP_PTAP = 152                          # MV n-tap (in n-well) to p-tap 0.76 (diff/tap.20)
NW_MV = 66                               # n-well over MV n-tap / MV p-diffusion 0.33 (diff/tap.17, 19)
NW_LV = 36                               # n-well over LV n-tap / p-diffusion 0.18 (diff/tap.8, 10)
PTAP_NW = 26                             # p-tap to n-well 0.13 (diff/tap.11)
NDIFF_NW = 68                            # n-diffusion to n-well 0.34 (diff/tap.9)
NSDM_TAP = 25                            # n-implant beyond an n-tap 0.125 (nsdm.3 as Magic writes it)
NSDM_S = 76                              # n-implant spacing 0.38 (nsdm.2)
HVI_GROW = 37                            # HV implant beyond MV diffusion 0.185 (hvi, as Magic writes it)
WELL_HV_LV = 400                         # HV n-well to LV n-well 2.0 (nwell.8)
RAIL = {"mvp": ("mvpsubdiff", "mvpsubdiffcont", TAP_MV), "mvn": ("mvnsubdiff", "mvnsubdiffcont", TAP_MV),
        "lvp": ("psubdiff", "psubdiffcont", TAP_LV), "lvn": ("nsubdiff", "nsubdiffcont", TAP_LV)}


@dataclass
class Dev:
    name: str
    role: str
    d: str
    g: str
    s: str
    b: str
    size: dict
    cell: str = ""           # 'shifter' or 'driver'
    up: bool = True          # NMOS row and island: gate contacts above the diffusion, rail below
    out: bool = False        # the driver's output stage
    rail: str = ""           # the net its rail-side columns go to
    geom: DevGeom | None = None
    x: int = 0               # origin of the device cell in the block
    y: int = 0
    rail_y: int = 0          # centre line of the metal its rail-side columns go to
    rail_edge: int = 0       # that metal's edge facing the device
    bars: dict = field(default_factory=dict)
    gate_bar: Rect | None = None
    ext: int = 0             # metal2 strap bars run on this far past the last column (room for drops)
    base: str = ""           # name in the block netlist (a bank's devices carry a channel suffix)
    chan: int = 0            # channel of a bank

    def at(self, r: Rect) -> Rect:
        return (r[0] + self.x, r[1] + self.y, r[2] + self.x, r[3] + self.y)

    @property
    def nmos(self) -> bool:
        return self.role.endswith("nmos")

    @property
    def diff(self) -> Rect:
        return self.at(self.geom.diff)

    @property
    def w(self) -> int:
        return self.geom.width

    @property
    def h(self) -> int:
        return self.geom.height


@dataclass
class Cell:
    name: str
    devs: list = field(default_factory=list)
    rects: list = field(default_factory=list)       # (layer, rect)
    labels: list = field(default_factory=list)      # {text, layer, rect, port}
    uses: list = field(default_factory=list)        # subcells: {cell, x, y, inst}
    marks: dict = field(default_factory=dict)       # terminal -> rect (driver output stage)
    hvi: list = field(default_factory=list)         # HV implant rects (GDS only, added after Magic)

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


def _clear_band(r: Rect, others: list) -> Rect:
    """The tallest full-width band of r (same x range) that overlaps none of `others`."""
    x0, y0, x1, y1 = r
    cuts = sorted((max(o[1], y0), min(o[3], y1)) for o in others
                  if o[0] < x1 and x0 < o[2] and o[1] < y1 and y0 < o[3])
    free, y = [], y0
    for a, b in cuts:
        if a > y:
            free.append((y, a))
        y = max(y, b)
    if y < y1:
        free.append((y, y1))
    if not free:
        raise ZapError(f"layout: no part of the rail {r} clear of metal4 for a terminal marker")
    lo, hi = max(free, key=lambda f: f[1] - f[0])
    return (x0, lo, x1, hi)


# ------------------------------------------------------------------------------------ channel router
class Router:
    """Channel router of the block: a metal2 track per net, metal1 (gates) and metal3 (sources and
    drains) drops from the devices. Pins are declared with their x range first (track assignment
    needs no y), and get their y when the devices are wired."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.pins: list[dict] = []
        self.obstacles: list[tuple] = []     # (layer, device, rect): metal the drops of other devices
                                             # must keep clear of (the gate bars)
        self.pitch = PITCH2

    def sep(self, layer: str) -> int:
        """Tracks between a rising and a falling drop at the same x (via landings and spacing)."""
        w, sp = (2 * LAND, M1S) if layer == "metal1" else (M3W, M3S)
        return -(-(w + sp) // self.pitch)

    def pin(self, net: str, dev: Dev, kind: str, layer: str, xr: tuple[int, int], end: str = "via2"):
        """end (metal3 drops): what joins the drop at its start: 'via2' (a metal2 strap bar), 'via3'
        (a metal4 bus line), 'via12' (a metal1 bar, through a metal2 pad)."""
        if xr[1] - xr[0] < (M1W if layer == "metal1" else M3W):
            raise ZapError(f"layout: no room to drop {dev.name}.{kind} ({net}): x range {xr}")
        self.pins.append({"net": net, "dev": dev, "kind": kind, "layer": layer, "xr": xr, "y": None,
                          "end": end})

    def set_y(self, dev: Dev, kind: str, y: int):
        for p in self.pins:
            if p["dev"] is dev and p["kind"] == kind:
                p["y"] = y

    def assign(self, y0: int) -> int:
        """Track assignment: left edge, bottom up, tracks from y0, under vertical constraints. Drops
        rising from the NMOS side are at their real y; drops falling from the PMOS side are taken to
        start above every track (the PMOS row is placed once the tracks are known). A rising and a
        falling drop at the same x need the rising one's track SEP below the falling one's, and a
        falling gate drop must clear the NMOS-side gate bars (obstacles) it passes; such constraints
        are added for the pins the drop placement cannot fit until every drop fits. Returns the
        number of tracks."""
        nets: dict[str, tuple[int, int]] = {}
        for p in self.pins:
            a, b = p["xr"]
            lo, hi = nets.get(p["net"], (a, b))
            nets[p["net"]] = (min(lo, a), max(hi, b))
        self.nets = nets
        must: dict[tuple[str, str], int] = {}       # (lower net, upper net) -> tracks apart
        floor: dict[str, int] = {}
        far = 10 ** 6
        for _ in range(4 * len(self.pins) + 4):
            self.track_of = self._left_edge(must, floor)
            if self.track_of is None:
                raise ZapError(f"layout {self.cell.name}: channel routing needs a dogleg (cyclic vertical "
                               f"constraints {sorted(must)})")
            self.ty = {n: y0 + t * self.pitch for n, t in self.track_of.items()}
            ys = [p["y"] for p in self.pins]
            for p in self.pins:
                if not p["dev"].up:
                    p["y"] = far
            res = self._solve()
            for p, y in zip(self.pins, ys):
                p["y"] = y
            if isinstance(res, dict):
                return max(self.track_of.values(), default=-1) + 1
            p = self.pins[res]
            w = (M1W + M1S) if p["layer"] == "metal1" else (M3W + M3S)
            lo, hi = p["xr"][0] - w, p["xr"][1] + w
            new = {}
            for q in self.pins:
                if q["layer"] == p["layer"] and q["net"] != p["net"] and q["dev"].up != p["dev"].up \
                        and q["xr"][0] < hi and lo < q["xr"][1]:
                    k = (p["net"], q["net"]) if p["dev"].up else (q["net"], p["net"])
                    if must.get(k, 0) < self.sep(p["layer"]):
                        new[k] = self.sep(p["layer"])
            blocked = any(layer == p["layer"] and dev is not p["dev"] and r[0] < hi and lo < r[2]
                          and r[3] + M1S > self.ty[p["net"]] - LAND for layer, dev, r in self.obstacles)
            if not p["dev"].up and blocked:
                floor[p["net"]] = self.track_of[p["net"]] + 1
            elif not new:
                raise ZapError(f"layout {self.cell.name}: no room to drop {p['dev'].name}.{p['kind']} "
                               f"({p['net']}) to its channel track")
            must.update(new)
        raise ZapError(f"layout {self.cell.name}: channel routing did not converge")

    def _left_edge(self, must: dict, floor: dict) -> dict | None:
        gap = M2S + 100
        used: dict[int, list] = {}
        track: dict[str, int] = {}
        todo = sorted(self.nets, key=lambda n: self.nets[n][0])
        while todo:
            progress = False
            for net in list(todo):
                preds = [(a, k) for (a, b), k in must.items() if b == net]
                if any(a not in track for a, _ in preds):
                    continue
                lo, hi = self.nets[net]
                t = max([track[a] + k for a, k in preds] + [floor.get(net, 0)])
                while not all(hi + gap < u0 or lo > u1 + gap for u0, u1 in used.get(t, [])):
                    t += 1
                used.setdefault(t, []).append((lo, hi))
                track[net] = t
                todo.remove(net)
                progress = True
            if not progress:
                return None
        return track

    def _solve(self) -> dict | int:
        """Drop x positions: greedy, retried with the pin that found no room first."""
        count: dict = {}
        for q in self.pins:
            key = (id(q["dev"]), q["layer"])
            count[key] = count.get(key, 0) + 1
        order = sorted(range(len(self.pins)), key=lambda i: self._slack(i, count))
        xs = None
        for _ in range(len(self.pins) + 1):
            xs = self._place(order)
            if isinstance(xs, dict):
                return xs
            order.remove(xs)
            order.insert(0, xs)
        return xs

    def draw(self, y0: int):
        """Tracks with their centres from y0 up, then the drops."""
        c = self.cell
        self.ty = {n: y0 + t * self.pitch for n, t in self.track_of.items()}
        self.track_rect = {}
        for net, (lo, hi) in self.nets.items():
            y = self.ty[net]
            r = (lo - 40, y - M2W // 2, hi + 40, y + M2W // 2)
            c.add("metal2", r)
            self.track_rect[net] = r
        xs = self._solve()
        if not isinstance(xs, dict):
            p = self.pins[xs]
            raise ZapError(f"layout {c.name}: no room to drop {p['dev'].name}.{p['kind']} ({p['net']}) "
                           f"to its channel track")
        self.drops = {}
        for i, p in enumerate(self.pins):
            x, r, y = xs[i], self._drop(p, xs[i]), self.ty[p["net"]]
            c.add(p["layer"], r)
            self.drops[(p["dev"].name, p["kind"])] = r
            if p["layer"] == "metal1":
                c.add("via1", (x - V1 // 2, y - V1 // 2, x + V1 // 2, y + V1 // 2))
            else:
                yy = p["y"]
                c.add("via2", (x - V2 // 2, y - V2 // 2, x + V2 // 2, y + V2 // 2))
                if p["end"] == "via3":
                    c.add("via3", (x - V3 // 2, yy - V3 // 2, x + V3 // 2, yy + V3 // 2))
                else:
                    c.add("via2", (x - V2 // 2, yy - V2 // 2, x + V2 // 2, yy + V2 // 2))
                if p["end"] == "via12":
                    c.add("metal2", (x - V2 // 2 - V2X, yy - M2W // 2, x + V2 // 2 + V2X, yy + M2W // 2))
                    c.add("via1", (x - V1 // 2, yy - V1 // 2, x + V1 // 2, yy + V1 // 2))

    def _slack(self, i: int, count: dict | None = None) -> int:
        """Room left in a pin's x range once its device's other drops on the layer are in."""
        p = self.pins[i]
        w, sp = (M1W, M1S) if p["layer"] == "metal1" else (M3W, M3S)
        k = (count[(id(p["dev"]), p["layer"])] if count is not None else
             sum(q["dev"] is p["dev"] and q["layer"] == p["layer"] for q in self.pins))
        return p["xr"][1] - p["xr"][0] - k * w - (k - 1) * sp

    def _drop(self, p: dict, x: int) -> Rect:
        """The vertical drop of pin p at x: from its strap (y) to its net's track."""
        yf, y = p["y"], self.ty[p["net"]]
        if p["layer"] == "metal1":      # via1 landing at the track; the gate bar end needs no overhang
            y0, y1 = (min(yf, y) - LAND, max(yf, y)) if y < yf else (min(yf, y), max(yf, y) + LAND)
            return (x - M1W // 2, y0, x + M1W // 2, y1)
        y0, y1 = min(yf, y) - M3W // 2, max(yf, y) + M3W // 2
        if p["end"] == "via3":          # metal3 past the via3 by 0.09 in one direction (via3.5)
            y0, y1 = (y0 - V3X, y1) if yf < y else (y0, y1 + V3X)
        if y1 - y0 < M3_LEN:            # metal3 minimum area (met3.6): run on over the device
            y0, y1 = (y1 - M3_LEN, y1) if p["dev"].up else (y0, y0 + M3_LEN)
        return (x - M3W // 2, y0, x + M3W // 2, y1)

    def _place(self, order: list[int]) -> dict | int:
        """Greedy: each pin in turn takes the leftmost x clear of the drops placed before it and of
        the obstacles (a drop of the same net may sit exactly on another one).
        Returns pin index -> x, or the index of the first pin that found no room."""
        placed = {"metal1": {}, "metal3": {}}          # layer -> x bucket -> [(net, rect)]
        xs = {}
        for i in order:
            p = self.pins[i]
            half, sp = (M1W // 2, M1S) if p["layer"] == "metal1" else (M3W // 2, M3S)
            a, b = p["xr"][0] + half, p["xr"][1] - half
            r = self._drop(p, a)                        # the drop's y range does not depend on x
            # only what overlaps x in [a, b] (give or take a drop and its spacing) can block it
            lo, hi = a - half - sp, b + half + sp
            bk = placed[p["layer"]]
            seen = [q for k in range(lo // BUCKET, hi // BUCKET + 1) for q in bk.get(k, ())]
            near = list({id(q): q for q in seen}.values())
            near = [(net, q) for net, q in near if q[0] < hi and q[2] > lo and r[3] + sp > q[1] and r[1] < q[3] + sp]
            near += [(None, q) for layer, dev, q in self.obstacles
                     if layer == p["layer"] and dev is not p["dev"] and r[3] + sp > q[1] and r[1] < q[3] + sp]
            # x (drop centre) is blocked by q on (q[0] - sp - half, q[2] + sp + half)
            cands = sorted({a} | {q[2] + sp + half + ((q[2] + sp + half - a) % 2) for _, q in near}
                           | {(q[0] + q[2]) // 2 for net, q in near if net == p["net"]})
            for x in cands:
                if x > b:
                    break
                if x >= a and all(x + half + sp <= q[0] or x - half - sp >= q[2]
                                  or (net == p["net"] and x == (q[0] + q[2]) // 2) for net, q in near):
                    break
            else:
                return i
            if x > b:
                return i
            q = (p["net"], self._drop(p, x))
            for k in range(q[1][0] // BUCKET, q[1][2] // BUCKET + 1):
                placed[p["layer"]].setdefault(k, []).append(q)
            xs[i] = x
        return xs


# ------------------------------------------------------------------------------------ devices
def strap_levels(dev: Dev) -> int:
    """Metal2 strap levels a (non-output) device needs: one per source/drain net off its rail."""
    return len([n for n in {dev.s, dev.d} if n != dev.rail])


def rail_clear(dev: Dev) -> int:
    """How far the rail-side strap levels run past the diffusion end (0 if they fit on it)."""
    k = 0 if dev.out else strap_levels(dev)
    return max(0, 2 * LAND + (k - 1) * PITCH2 - dev.h) if k else 0


def gate_reach(dev: Dev) -> int:
    """Gate row (poly pads and their metal) beyond the diffusion edge on the gate side."""
    g = dev.geom
    if dev.up:
        return max(g.poly[3], g.gate_row[1]) - g.diff[3]
    return g.diff[1] - min(g.poly[1], g.gate_row[0])


def cont_reach(dev: Dev) -> int:
    """Gate contacts (licon on poly) beyond the diffusion edge on the gate side."""
    g = dev.geom
    pcs = g.layers["polycont"]
    if dev.up:
        return max(r[3] for r in pcs) - g.diff[3]
    return g.diff[1] - min(r[1] for r in pcs)


def tap_clear(dev: Dev, ptap: bool) -> int:
    """Gate-side distance from the diffusion edge to a tap line's edge: poly to tap, and the gate
    contact to p-tap (licon.9 + psdm.5a) or n-tap (licon.14)."""
    return max(gate_reach(dev) + POLY_TAP, cont_reach(dev) + (PC_PTAP if ptap else PC_NTAP))


def poly_tail(dev: Dev) -> int:
    """Poly beyond the diffusion edge on the rail side (gate end cap)."""
    g = dev.geom
    return (g.diff[1] - g.poly[1]) if dev.up else (g.poly[3] - g.diff[3])


def gate_bar_x(dev: Dev) -> tuple[int, int]:
    """x range of a device's metal1 gate bar: over its gate contacts, at least wide enough for a
    drop with room to move (within the diffusion's x range)."""
    pads = [dev.at(p) for p in dev.geom.pads]
    a, b = pads[0][0], pads[-1][2]
    want = 2 * M1W
    if b - a < want:
        dx = dev.diff
        c = (a + b) // 2
        a, b = max(dx[0], c - want // 2), min(dx[2], c + want // 2)
        a, b = min(a, pads[0][0]), max(b, pads[-1][2])
    return a, b


def bar_x(dev: Dev) -> tuple[int, int]:
    """x range of a device's metal2 strap bars: over its outer via1 with metal2 to spare, run on by
    dev.ext when its drops need more room than its columns span."""
    cols = [dev.at(k) for k in dev.geom.columns]
    c0, c1 = (cols[0][0] + cols[0][2]) // 2, (cols[-1][0] + cols[-1][2]) // 2
    return c0 - V1 // 2 - V1X, c1 + V1 // 2 + V1X + dev.ext


def drop_room(dev: Dev, rails: set) -> int:
    """How far a (non-output) device's strap bars must run on past its columns so that its metal3
    drops (one per source/drain net off the rails) fit side by side (0 when they already fit)."""
    if dev.out:
        return 0
    k = len({n for n in (dev.s, dev.d) if n != dev.rail and n not in rails})
    if k < 2:
        return 0
    cols = dev.geom.columns
    span = (cols[-1][0] + cols[-1][2]) // 2 - (cols[0][0] + cols[0][2]) // 2 + V1 + 2 * V1X - 8
    need = k * M3W + (k - 1) * M3S
    return max(0, need - span + (need - span) % 2)


def declare_pins(dev: Dev, router: Router, rails: set):
    if dev.g in rails:
        raise ZapError(f"layout: gate of {dev.name} on a rail ({dev.g}) is not supported")
    if not dev.out:
        gb = gate_bar_x(dev)
        router.pin(dev.g, dev, "G", "metal1", gb)
    cols = [dev.at(k) for k in dev.geom.columns]
    bx = bar_x(dev)
    xr = (bx[0] + 4, bx[1] - 4)
    for net, kind in ((dev.s, "S"), (dev.d, "D")):
        if net == dev.rail or (dev.out and kind == "D"):
            continue
        if net in rails:
            raise ZapError(f"layout: {dev.name} has a terminal on {net}, not its own row's rail")
        if kind == "D" and net == dev.s:
            continue
        router.pin(net, dev, kind, "metal3", xr)


def wire_device(c: Cell, dev: Dev, router: Router, fault: str | None = None):
    """Straps of one placed (non-output) device: rail fingers to the rail, metal2 bars for the
    other nets, a metal1 gate bar; tells the router where its drops start."""
    g = dev.geom
    up = dev.up
    cols = [dev.at(k) for k in g.columns]
    pads = [dev.at(p) for p in g.pads]
    gy0, gy1 = min(p[1] for p in pads), max(p[3] for p in pads)
    dev.gate_bar = (*gate_bar_x(dev), gy1)
    dev.gate_bar = (dev.gate_bar[0], gy0, dev.gate_bar[1], gy1)
    c.add("metal1", dev.gate_bar)
    if g.spec.nf > 1:                  # one gate: poly and li pads joined along the contact row
        c.add("poly", dev.at(g.gate_poly))
        c.add("locali", dev.at(g.gate_li))
    router.set_y(dev, "G", (gy0 + gy1) // 2)
    by_net: dict[str, list] = {}
    for i, col in enumerate(cols):
        by_net.setdefault(dev.s if i % 2 == 0 else dev.d, []).append(col)
    level = 0
    for net, cs in by_net.items():
        if net == dev.rail:            # straight to the rail, away from the channel
            for col in cs:
                c.add("metal1", (col[0], dev.rail_y, col[2], col[1]) if up else (col[0], col[3], col[2], dev.rail_y))
            continue
        # strap levels step from the channel side towards the rail; a level past the end of the
        # columns (narrow fingers) is reached by running the columns on in metal1 towards the rail
        top, bot = min(k[3] for k in cs), max(k[1] for k in cs)
        step = level * PITCH2
        yc = (top - LAND - step) if up else (bot + LAND + step)
        if (yc - LAND < dev.rail_edge + M1S) if up else (yc + LAND > dev.rail_edge - M1S):
            raise ZapError(f"layout: {dev.name} has no room between diffusion and rail for its "
                           f"source and drain straps (w/nf {g.spec.wf} um)")
        level += 1
        for col in cs:
            xc = (col[0] + col[2]) // 2
            c.add("metal1", (xc - V1 // 2, yc - LAND, xc + V1 // 2, yc + LAND))
            c.add("via1", (xc - V1 // 2, yc - V1 // 2, xc + V1 // 2, yc + V1 // 2))
            if up and yc - LAND < col[1]:
                c.add("metal1", (col[0], yc - LAND, col[2], col[1]))
            elif not up and yc + LAND > col[3]:
                c.add("metal1", (col[0], col[3], col[2], yc + LAND))
        bx = bar_x(dev)
        bar = (bx[0], yc - M2W // 2, bx[1], yc + M2W // 2)
        c.add("metal2", bar)
        dev.bars[net] = bar
        router.set_y(dev, "S" if net == dev.s else "D", yc)


def strap_ys(dev: Dev) -> dict[str, int]:
    """y of each metal2 strap level of a (non-output) device, by net: levels step from the channel
    side of its columns towards the rail, one per source/drain net off the rail."""
    cols = [dev.at(k) for k in dev.geom.columns]
    by_net: dict[str, list] = {}
    for i, col in enumerate(cols):
        by_net.setdefault(dev.s if i % 2 == 0 else dev.d, []).append(col)
    out, level = {}, 0
    for net, cs in by_net.items():
        if net == dev.rail:
            continue
        top, bot = min(k[3] for k in cs), max(k[1] for k in cs)
        out[net] = (top - LAND - level * PITCH2) if dev.up else (bot + LAND + level * PITCH2)
        level += 1
    return out


def gate_y(dev: Dev) -> tuple[int, int]:
    g = dev.geom
    if dev.out:
        pcs = [dev.at(r) for r in g.layers["polycont"] if (r[1] >= g.diff[3] if dev.up else r[3] <= g.diff[1])]
        return min(p[1] for p in pcs) - 6, max(p[3] for p in pcs) + 6
    pads = [dev.at(p) for p in g.pads]
    return min(p[1] for p in pads), max(p[3] for p in pads)


def gate_rect(dev: Dev, st: "OutStage", zone: int) -> Rect:
    """The metal1 gate bar of a placed device."""
    x0, x1 = out_gate_x(dev, st, zone) if dev.out else gate_bar_x(dev)
    return (x0, *gate_y(dev)[:1], x1, gate_y(dev)[1])


def pin_ys(dev: Dev) -> dict[str, int]:
    """The y each of a device's drops starts at: its gate bar's centre, its strap levels."""
    y0, y1 = gate_y(dev)
    out = {"G": (y0 + y1) // 2}
    if not dev.out:
        for net, y in strap_ys(dev).items():
            out["S" if net == dev.s else "D"] = y
    return out


def channel_cost(order: tuple, s_n: list, s_p: list, place, devs: list, rails: set) -> tuple:
    """(density, total length) of the nets' channel intervals with the shifter rows in `order`:
    each device spans its diffusion for every net it drops (gate, source and drain off the rail)."""
    s_n[:], s_p[:] = order
    place()
    span: dict[str, list] = {}
    for d in devs:
        if d.out:
            continue
        for net in {d.g, d.s, d.d} - rails:
            a, b = d.diff[0], d.diff[2]
            lo, hi = span.get(net, (a, b))
            span[net] = [min(lo, a), max(hi, b)]
    xs = sorted({v for lo, hi in span.values() for v in (lo, hi)})
    dens = max(sum(lo <= x <= hi for lo, hi in span.values()) for x in xs)
    return dens, sum(hi - lo for lo, hi in span.values())


def place_row(devs: list[Dev], x0: int, gap: int) -> int:
    """Diffusions left to right from x0, `gap` apart; returns the row's right end."""
    x = x0
    for d in devs:
        d.x = x - d.geom.diff[0]
        x += d.w + d.ext + gap
    return x - gap if devs else x0


# ------------------------------------------------------------------------------------ output stage
@dataclass
class OutStage:
    """The OUT strap and what the output devices need of it (iu)."""
    s0: int                   # strap x range: s0 .. xr
    xr: int
    width_um: float           # strap width asked for by the hand analysis
    i_peak: float             # mA
    jmax: dict                # metal -> mA/um
    modes: dict = field(default_factory=dict)   # device name -> 'pads' (gate beside the strap) | 'zone'


def strap_width(dev: Dev, ws: int, st: OutStage) -> int:
    """The strap width that leaves the drain plate of a right-aligned output device no narrower
    than the current it carries past the strap's edge (fraction of drain fingers beyond it)."""
    cols = dev.geom.columns
    right = dev.geom.diff[2]
    drains = [(k[0] + k[2]) // 2 - right for i, k in enumerate(cols) if i % 2 == 1]
    if not drains:
        raise ZapError(f"layout: output device {dev.name} has no drain finger")
    while True:
        k_out = sum(1 for x in drains if x - 23 < -ws)
        need = iu(st.i_peak * k_out / len(drains) / st.jmax["metal2"])
        if need <= dev.h or k_out == 0:
            return ws
        ws = -max(x - 23 for x in drains if x - 23 < -ws) + 2


def out_reserve(dev: Dev, st: OutStage, zone: int) -> int:
    """Width an output device takes at the right end of its row (right-aligned on the strap's
    right end), and how its gate is reached: 'pads' when a gate contact left of the strap leaves
    room for a metal1 drop, else 'zone' (a contact of its own in a zone left of the device)."""
    ws = st.xr - st.s0
    pcs = sorted(dev.geom.layers["polycont"])
    right = dev.geom.diff[2]
    use = [p for p in pcs if p[2] - right + 12 <= -ws - WIDE_M]
    if use and use[0][0] - right - 12 + M1W <= -ws - 100:
        st.modes[dev.name] = "pads"
        return dev.w
    st.modes[dev.name] = "zone"
    return max(dev.w, ws) + zone


def out_gate_x(dev: Dev, st: OutStage, zone: int) -> tuple[int, int]:
    """x range of an output device's metal1 gate bar: over its gate contacts left of the strap, or
    over a contact of its own in the zone left of the strap (li joins it to the gate row)."""
    g = dev.geom
    if st.modes[dev.name] == "pads":
        pcs = sorted(dev.at(r) for r in g.layers["polycont"])
        use = [p for p in pcs if p[2] + 12 <= st.s0 - WIDE_M]
        if not use:
            raise ZapError(f"layout: output device {dev.name}: no gate contact left of the OUT strap")
        return use[0][0] - 12, use[-1][2] + 12
    x0 = min(st.s0, dev.diff[0]) - zone
    return x0 + 4, x0 + 4 + 92


def wire_output(c: Cell, blk: Cell, dev: Dev, router: Router, st: OutStage, strap: Rect, zone: int,
                fault: str | None):
    """Output device: sources to the rail, drains into the strap (metal1, inside the strap's x
    range) and onto a metal2 plate (all of them), gate in li under the strap and metal1 beside it."""
    g = dev.geom
    up = dev.up
    cols = [dev.at(k) for k in g.columns]
    pcs = sorted(dev.at(r) for r in g.layers["polycont"] if (r[1] >= g.diff[3] if up else r[3] <= g.diff[1]))
    if g.spec.nf > 1:
        c.add("poly", dev.at(g.gate_poly))
        c.add("locali", dev.at(g.gate_li))
    gy0, gy1 = min(p[1] for p in pcs), max(p[3] for p in pcs)
    bx0, bx1 = out_gate_x(dev, st, zone)
    if st.modes[dev.name] == "pads":
        for p in pcs:
            if bx0 <= p[0] and p[2] <= bx1:
                c.add("viali", p)
    else:                               # li from the first contact to a pad in the zone left of the strap
        li = dev.at(g.gate_li)
        c.add("locali", (bx0 - 4, gy0, li[0] + 10, gy1))
        c.add("viali", (bx0 + 12, gy0, bx1 - 12, gy1))
    bar = (bx0, gy0 - 6, bx1, gy1 + 6)
    c.add("metal1", bar)
    dev.gate_bar = bar
    router.set_y(dev, "G", (gy0 + gy1) // 2)
    dy = dev.diff
    plate = (min(dy[0], st.s0), dy[1], st.xr, dy[3])
    c.add("metal2", plate)
    dev.bars["OUT"] = plate
    for i, col in enumerate(cols):
        if i % 2 == 0:                  # source: straight to the rail
            c.add("metal1", (col[0], dev.rail_y, col[2], col[1]) if up else (col[0], col[3], col[2], dev.rail_y))
            continue
        xc = (col[0] + col[2]) // 2
        # drain: widened for a via1 strip onto the plate along its whole length
        c.add("metal1", (xc - V1 // 2 - V1X, col[1], xc + V1 // 2 + V1X, col[3]))
        if col[3] - col[1] >= V1 + 2 * V1X:
            c.add("via1", (xc - V1 // 2, col[1] + V1X, xc + V1 // 2, col[3] - V1X))
        else:
            c.add("metal1", (xc - V1 // 2 - V1X, col[1] - 8, xc + V1 // 2 + V1X, col[3] + 8))
            c.add("via1", (xc - V1 // 2, col[1] - 2, xc + V1 // 2, col[3] + 2))
        if st.s0 <= col[0]:             # inside the strap: metal1 on into it
            c.add("metal1", (col[0], col[3], col[2], strap[1] + 4) if up else (col[0], strap[3] - 4, col[2], col[1]))
        if fault == "short_out" and dev.nmos:
            blk.add("metal1", (col[0], dev.rail_y, col[2], col[1]))
            fault = None


def place_output_row(dev: Dev, st: OutStage):
    dev.x = st.xr - dev.geom.diff[2]


# ------------------------------------------------------------------------------------ rings, rails
def ring(c: Cell, r: Rect, kind: str, gap: tuple | None = None):
    """A tap ring on centre lines r (x0, y0, x1, y1): tap, licon strips clear of the corners, li.
    gap = (side, x0, x1): leave that stretch of one side out (planted fault)."""
    tap, cont, tw = RAIL[kind]
    h = tw // 2
    x0, y0, x1, y1 = r
    sides = {"b": (x0 - h, y0 - h, x1 + h, y0 + h), "t": (x0 - h, y1 - h, x1 + h, y1 + h),
             "l": (x0 - h, y0 - h, x0 + h, y1 + h), "r": (x1 - h, y0 - h, x1 + h, y1 + h)}
    conts = {"b": (x0 + 60, y0 - CONT // 2, x1 - 60, y0 + CONT // 2),
             "t": (x0 + 60, y1 - CONT // 2, x1 - 60, y1 + CONT // 2),
             "l": (x0 - CONT // 2, y0 + 60, x0 + CONT // 2, y1 - 60),
             "r": (x1 - CONT // 2, y0 + 60, x1 + CONT // 2, y1 - 60)}
    lis = {"b": (x0 - LI_W // 2, y0 - LI_W // 2, x1 + LI_W // 2, y0 + LI_W // 2),
           "t": (x0 - LI_W // 2, y1 - LI_W // 2, x1 + LI_W // 2, y1 + LI_W // 2),
           "l": (x0 - LI_W // 2, y0 - LI_W // 2, x0 + LI_W // 2, y1 + LI_W // 2),
           "r": (x1 - LI_W // 2, y0 - LI_W // 2, x1 + LI_W // 2, y1 + LI_W // 2)}
    for s in "btlr":
        for layer, rr in ((tap, sides[s]), (cont, conts[s]), ("locali", lis[s])):
            if gap and gap[0] == s:
                a, b = gap[1], gap[2]
                pieces = [(rr[0], rr[1], min(rr[2], a), rr[3]), (max(rr[0], b), rr[1], rr[2], rr[3])]
                for p in pieces:
                    if p[2] - p[0] >= (CONT if layer == cont else 30) and p[3] > p[1]:
                        c.add(layer, p)
                continue
            if rr[2] - rr[0] >= CONT and rr[3] - rr[1] >= CONT:
                c.add(layer, rr)


# ------------------------------------------------------------------------------------ the block
RAILS = {"VSS", "VDDH", "VDDL"}
LV_NW_SPACE = 254                        # LV n-well to LV n-well 1.27 (nwell.2a): islands of a bank
BUS_PITCH = M4W + M4S


@dataclass
class Well:
    """An LV n-well of the island(s) with its LV PMOS (and the VDDL n-tap bar under them)."""
    x0: int
    x1: int = 0
    devs: list = field(default_factory=list)
    nw: Rect = (0, 0, 0, 0)
    stack_x: int | None = None   # bank: x of the VDDL via stack in room of its own right of the PMOS


@dataclass
class Chan:
    """One channel's devices: a block has one, a bank several (same record, nets suffixed)."""
    k: int
    devs: list
    by: dict                 # name in the block netlist -> Dev
    on: Dev
    op: Dev
    lvn: list = field(default_factory=list)
    lvp: list = field(default_factory=list)
    s_n: list = field(default_factory=list)
    s_p: list = field(default_factory=list)
    d_n: list = field(default_factory=list)
    d_p: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    st: OutStage | None = None
    xr: int = 0              # right end of the channel (its OUT strap's right edge)
    x_cut: int = 0           # shifter / driver boundary
    isl: tuple = (0, 0)      # the island's x range (its LV devices' diffusions, bars run on)
    bus: list = field(default_factory=list)      # nets joined over a metal4 bus line (bank, k >= 1)
    strap: Rect = (0, 0, 0, 0)
    pin: Rect = (0, 0, 0, 0)


def channel_devices(kit: Kit, rec: dict, k: int, channels: int) -> list[Dev]:
    """The block's devices for channel k: in a bank, device names and internal nets get the suffix
    _k and the pins IN/EN/OUT become IN<k>/EN<k>/OUT<k>; the rails are shared."""
    devs = parse_block(kit, rec)
    for d in devs:
        d.base, d.chan = d.name, k
    if channels == 1:
        return devs
    pins = {"IN": f"IN{k}", "EN": f"EN{k}", "OUT": f"OUT{k}"}

    def net(n: str) -> str:
        return n if n in RAILS else pins.get(n, f"{n}_{k}")
    for d in devs:
        d.name = f"{d.base}_{k}"
        d.d, d.g, d.s, d.b = net(d.d), net(d.g), net(d.s), net(d.b)
    return devs


def island_order(lvp: list[Dev], lvn: list[Dev], hv_nets: set) -> tuple[list, list]:
    """Left-to-right order of the LV PMOS (in their n-well) and then the LV NMOS of one island: the
    fewest overlapping net spans (channel tracks), then the shortest; nets that go on to the HV rows
    span to the island's right end."""
    best = None
    for a in permutations(lvp):
        for b in permutations(lvn):
            row = list(a) + list(b)
            span: dict[str, list] = {}
            for i, d in enumerate(row):
                for n in {d.g, d.s, d.d} - RAILS:
                    lo, hi = span.get(n, (i, i))
                    span[n] = [min(lo, i), max(hi, i)]
            for n, s in span.items():
                if n in hv_nets:
                    s[1] = len(row)
            dens = max(sum(lo <= t / 2 <= hi for lo, hi in span.values()) for t in range(2 * len(row) + 1))
            cost = (dens, sum(hi - lo for lo, hi in span.values()))
            if best is None or cost < best[0]:
                best = (cost, list(a), list(b))
    return best[1], best[2]


def plan(kit: Kit, rec: dict, p: dict, fault: str | None = None, channels: int = 1) -> dict:
    """The whole block (channels = 1) or a bank of `channels` copies of it in one cell (shared
    rows, rings, wells and rails; every LV island in one p-tap ring at the left; channels 1.. reach
    their islands over metal4 bus lines) as cells of rectangles, device instances and labels."""
    from ..hand import strap as hand_strap
    topo = rec["topology"]
    bank = channels > 1
    nst = len(rec["driver"])
    drv_names = {f"M{s}D{k}" for s in "NP" for k in range(1, nst + 1)}
    chans: list[Chan] = []
    for k in range(channels):
        devs = channel_devices(kit, rec, k, channels)
        by = {d.base: d for d in devs}
        on, op = by[f"MND{nst}"], by[f"MPD{nst}"]
        out_net = f"OUT{k}" if bank else "OUT"
        for d in (on, op):
            if d.d != out_net or d.s not in ("VSS", "VDDH"):
                raise ZapError(f"layout: output device {d.base} should have its drain on OUT and source on "
                               f"its rail (netlist has d={d.d}, s={d.s})")
        for d in devs:
            d.cell = "driver" if d.base in drv_names else "shifter"
            d.up = d.nmos or d.role == "lv_pmos"
            d.out = d is on or d is op
            d.rail = {"lv_nmos": "VSS", "hv_nmos": "VSS", "lv_pmos": "VDDL", "hv_pmos": "VDDH"}[d.role]
        c = Chan(k, devs, by, on, op)
        if "MNI" not in by or "MPI" not in by:
            raise ZapError(f"layout: block {topo} has no LV input stage (MNI, MPI)")
        lv = [d for d in devs if d.role.startswith("lv_")]
        hv_nets = {n for d in devs if not d.role.startswith("lv_") for n in (d.g, d.s, d.d)} - RAILS
        if k == 0:
            c.lvp, c.lvn = island_order([d for d in lv if not d.nmos], [d for d in lv if d.nmos], hv_nets)
        else:
            c.lvp = [by[d.base] for d in chans[0].lvp]
            c.lvn = [by[d.base] for d in chans[0].lvn]
        if bank and k > 0:          # nets between island and HV rows: the island's side renamed @L
            c.bus = sorted({n for d in lv for n in (d.g, d.s, d.d)} & hv_nets)
            for d in lv:
                d.g, d.s, d.d = (n + "@L" if n in c.bus else n for n in (d.g, d.s, d.d))
        c.s_n = [d for d in devs if d.cell == "shifter" and d.role == "hv_nmos" and d.base != "MNX"]
        c.s_p = [d for d in devs if d.cell == "shifter" and d.role == "hv_pmos" and d.base != "MPX"]
        c.d_n = [by[f"MND{j}"] for j in range(1, nst)]
        c.d_p = [by[f"MPD{j}"] for j in range(1, nst)]
        c.dummies = [d for d in (by.get("MNX"), by.get("MPX")) if d]
        chans.append(c)
    devs = [d for c in chans for d in c.devs]
    lv_all = [d for c in chans for d in c.lvp + c.lvn]
    on0 = chans[0].on

    # --- device cells (planted faults change the first channel's output NMOS only)
    specs = {}
    for d in devs:
        ws, l = 1.0, None
        if d is on0 and fault == "wrong_width":
            ws = p["fault_width_scale"]
        if d is on0 and fault == "wrong_length":
            l = round(d.size["l"] * p["fault_length_scale"], 2)
        specs[d.name] = spec_for(kit, d.role, d.size, ws, l, up=d.up, gvia=not d.out)
    geoms = ensure_devices(kit, list({s.name: s for s in specs.values()}.values()))
    for d in devs:
        d.geom = geoms[specs[d.name].name]
        d.ext = drop_room(d, RAILS)

    gap = iu(p["dev_gap"])
    cut_gap = iu(p["cut_gap"])
    zone = iu(p["out_zone"])
    rw = iu(p["rail_width"])
    bgap = iu(p["bank_gap"]) if bank else 0
    hs = hand_strap(kit)
    metal = hs["metal"]
    if metal != "met1":
        raise ZapError(f"layout: the OUT strap is drawn on met1; {kit.path} strap_metal is {metal}")
    ws_hand = 2 * math.ceil(hs["width"] / IU / 2)
    for c in chans:
        c.st = OutStage(0, 0, hs["width"], hs["i_peak"] * 1e3,
                        {"metal1": kit["metals"]["met1"]["jmax"], "metal2": kit["metals"]["met2"]["jmax"]})
    st0, op0 = chans[0].st, chans[0].op
    ws = max(strap_width(on0, ws_hand, st0), strap_width(op0, ws_hand, st0))
    ws = max(strap_width(on0, ws, st0), strap_width(op0, ws, st0))

    def st_of(d: Dev) -> OutStage:
        return chans[d.chan].st

    # --- x: the islands (each: LV PMOS in their n-well, LV NMOS) inside one ring, from x = 0 (ring
    # centre line). A bank's islands go in reverse channel order (channel 0's next to the HV rows,
    # so that only its own nets run over the islands), every other one mirrored so that two
    # neighbouring islands share one n-well: N3 P3 | P2 N2 | N1 P1 | P0 N0
    h_lv = TAP_LV // 2
    seq = []                                               # (device, first of an island beyond the ring)
    for c in reversed(chans):
        row = c.lvp + c.lvn
        seq += [(d, bank and fault == "island_outside" and c.k == 0 and i == 0)
                for i, d in enumerate(row[::-1] if c.k % 2 else row)]

    def place_islands(pad: bool) -> tuple[list, int | None, int]:
        """Place the LV devices; pad: each n-well holds its VDDL via stack right of its last PMOS
        (else the stack goes under a PMOS). Returns the wells, the ring's right side if a planted
        fault puts it short of the last island, and the centre line right of the last island."""
        wells: list[Well] = []

        def close(prev: Dev):                              # a well ends after its last PMOS
            w = wells[-1]
            if pad and w.stack_x is None:
                w.stack_x = prev.diff[2] + prev.ext + M3S + M3W // 2 + 4
                w.x1 = max(w.x1, w.stack_x + V2 // 2 + V2X + NW_LV)

        def right_side(prev: Dev) -> int:
            """Centre line of a ring side right of the last placed LV device."""
            if prev.nmos:
                return prev.diff[2] + prev.ext + LV_DIFF_TAP + h_lv
            close(prev)
            return wells[-1].x1 + PTAP_NW + h_lv
        ring_r = None
        prev, left = None, 0                               # last device placed; ring side left of the row
        for d, outside in seq:
            if outside:                                    # planted: this island beyond the ring
                ring_r = right_side(prev)
                prev, left = None, ring_r
            if d.nmos:
                if prev is not None and not prev.nmos:
                    close(prev)
                x0 = (left + h_lv + LV_DIFF_TAP if prev is None else
                      prev.diff[2] + prev.ext + gap if prev.nmos else wells[-1].x1 + NDIFF_NW)
            elif prev is not None and not prev.nmos:
                x0 = prev.diff[2] + prev.ext + gap
            else:
                nl = (left + h_lv + PTAP_NW if prev is None else
                      max(prev.diff[2] + prev.ext + NDIFF_NW, wells[-1].x1 + LV_NW_SPACE if wells else 0))
                wells.append(Well(nl, nl))
                x0 = nl + NW_LV
            d.x = x0 - d.geom.diff[0]
            if not d.nmos:
                w = wells[-1]
                w.devs.append(d)
                own = [d.at(r) for r in d.geom.layers.get("nwell", [])]
                w.x0 = min([w.x0] + [r[0] for r in own])
                w.x1 = max([d.diff[2] + d.ext + NW_LV, w.x1] + [r[2] for r in own])
            prev = d
        for c in chans:
            lv = c.lvp + c.lvn
            c.isl = (min(d.diff[0] for d in lv), max(d.diff[2] + d.ext for d in lv))
        return wells, ring_r, right_side(prev)

    wells, ring_r, isl_r = place_islands(False)
    ring_r = ring_r or isl_r
    x_nl = isl_r + h_lv + LV_MV_TAP + TAP_MV // 2          # NMOS ring, left side
    x_pl = -h_lv + NW_MV + TAP_MV // 2                     # PMOS ring, left side (n-well flush)
    n0 = x_nl + TAP_MV // 2 + MV_NDIFF_PTAP
    p0 = x_pl + TAP_MV // 2 + MV_PDIFF_NTAP

    ps0 = [p0]                                             # where the first PMOS row starts
    bus_room = [0]                                         # bank: 1 = room for the bus drops in front

    def layout_x(side: dict, upto: int = channels) -> tuple[int, list]:
        """Place both rows of the first `upto` channels for a dummy assignment; returns the last
        one's strap right end (block width) and each channel's (shifter N, P, driver N, P) rows."""
        rows = []
        ns, ps = n0, ps0[0]
        for c in chans[:upto]:
            sn = c.s_n + [d for d in c.dummies if d.nmos and side[d.base] == "shifter"]
            sp = c.s_p + [d for d in c.dummies if not d.nmos and side[d.base] == "shifter"]
            dn = [d for d in c.dummies if d.nmos and side[d.base] == "driver"] + c.d_n
            dp = [d for d in c.dummies if not d.nmos and side[d.base] == "driver"] + c.d_p
            e_n, e_p = place_row(sn, ns, gap), place_row(sp, ps, gap)
            e = max(e_n, e_p)
            # the cell boundary: past the shifter's devices as Magic writes them (implants, HVI)
            xc = max([e + cut_gap // 2] + [d.x + d.geom.halo[2] for d in sn + sp + (lv_all if c.k == 0 else [])])
            xc += xc % 2

            def start(row):             # the first driver device's GDS extent starts at the boundary
                if bank:                # (a bank is one cell: each row runs on from its shifter part)
                    return (e_n if row is dn or row == [c.on] else e_p) + gap
                if not row:
                    return xc + cut_gap // 2
                return max(e + cut_gap, xc + row[0].geom.diff[0] - row[0].geom.halo[0])
            en = place_row(dn, start(dn), gap) + gap if dn else start([c.on])
            ep = place_row(dp, start(dp), gap) + gap if dp else start([c.op])
            c.st.s0, c.st.xr = 0, ws
            c.xr = max(en + out_reserve(c.on, c.st, zone), ep + out_reserve(c.op, c.st, zone))
            c.x_cut = xc
            rows.append((sn, sp, dn, dp))
            if c.k + 1 < channels:      # room for the next channel's bus drops in front of it
                ns = ps = c.xr + bgap + len(chans[c.k + 1].bus) * (M3W + M3S) * bus_room[0]
        return chans[upto - 1].xr, rows

    options = [{}]
    for d in chans[0].dummies:
        options = [{**o, d.base: side} for o in options for side in ("shifter", "driver")]
    best = min(options, key=lambda o: layout_x(o, 1)[0])

    def route_block():
        """x placement, the NMOS side's y, the channel tracks (ZapError if they cannot route)."""
        xr, rows = layout_x(best)
        rown, rowp = [], []
        for c, (sn, sp, dn, dp) in zip(chans, rows):
            for d in c.dummies:
                d.cell = best[d.base]
            c.st.s0, c.st.xr = c.xr - ws, c.xr
            out_reserve(c.on, c.st, zone)
            out_reserve(c.op, c.st, zone)
            place_output_row(c.on, c.st)
            place_output_row(c.op, c.st)
            rown += sn + dn + [c.on]
            rowp += sp + dp + [c.op]
        x_nr = xr + MV_NDIFF_PTAP + TAP_MV // 2
        x_pr = xr + MV_PDIFF_NTAP + TAP_MV // 2

        # --- y: rails at y = 0 (VSS) and y_pt (VDDH); NMOS row diffusions top-aligned at y_n
        for d in lv_all + rown:
            d.rail_y, d.rail_edge = 0, rw // 2
        y_vddl = rw // 2 + M1S + 30                          # VDDL bar (60 high) over the island n-tap
        # islands: each device bottom-aligned on its rail
        for c in chans:
            for d in c.lvp:
                d.rail_y, d.rail_edge = y_vddl, y_vddl + 30
                d.y = max(y_vddl + h_lv + LV_DIFF_TAP, y_vddl + 30 + M1S + rail_clear(d)) - d.geom.diff[1]
            for d in c.lvn:
                d.y = max(h_lv + LV_DIFF_TAP, rw // 2 + M1S + rail_clear(d)) - d.geom.diff[1]
        for w in wells:
            own = [d.at(r) for d in w.devs for r in d.geom.layers.get("nwell", [])]
            w.nw = (w.x0, max(h_lv + PTAP_NW, y_vddl - h_lv - NW_LV), w.x1,
                    max([d.diff[3] + NW_LV for d in w.devs] + [r[3] for r in own]))
        nw_top = max(w.nw[3] for w in wells)
        y_it = max(max(d.diff[3] + tap_clear(d, True) for d in lv_all) + h_lv, nw_top + PTAP_NW + h_lv)
        # NMOS row
        y_n = max(max(TAP_MV // 2 + MV_NDIFF_PTAP, TAP_MV // 2 + POLY_TAP + poly_tail(d),
                      rw // 2 + M1S + rail_clear(d)) + d.h for d in rown)
        for d in rown:
            d.y = y_n - d.geom.diff[3]
        y_nt = y_n + max(tap_clear(d, True) for d in rown) + TAP_MV // 2
        # --- pins, tracks: N-side pins at their y, PMOS-side ones above every track
        blk = Cell(f"bank_{topo}" if bank else topo)
        router = Router(blk)
        for d in lv_all + rown + rowp:
            declare_pins(d, router, RAILS)
        for c in chans:
            for d in (c.on, c.op):
                bx0, bx1 = out_gate_x(d, c.st, zone)
                router.pin(d.g, d, "G", "metal1", (bx0, min(bx1, c.st.s0 - 100)))
        for d in lv_all + rown:
            for kind, y in pin_ys(d).items():
                router.set_y(d, kind, y)
        # metal2 tracks clear of the NMOS-side plates and strap bars (islands included)
        y_t0 = max([y_n] + [d.diff[3] for d in lv_all]) + WIDE_M + M2W // 2
        buses = []
        vstacks = []
        if bank:
            # each island's VDDL bar: a via stack at its left end up to one metal4 line (VDDL_LINE);
            # each bus net of channel k >= 1 drops from its island's track and from its HV track
            # onto its own metal4 line, the lines stepping down from under the tracks
            def low(d: Dev) -> int:    # bottom of the lowest metal3 drop of an LV PMOS
                ys = [y for kind, y in pin_ys(d).items() if kind != "G"]
                return min(ys) - M3W // 2 if ys else 10 ** 9
            for w in wells:            # the stack in its room, else under the PMOS whose drops start highest
                xv = w.stack_x if w.stack_x is not None else max(w.devs, key=low).diff[2] - V2 // 2 - V2X
                vstacks.append((xv, (xv - M3W // 2, y_vddl - V3 // 2 - V3X, xv + M3W // 2,
                                     y_vddl - V3 // 2 - V3X + M3_LEN)))
            y_b = y_t0 - M2W - M4W // 2
            for c in chans[1:]:
                prev = chans[c.k - 1]
                for net in c.bus:
                    if abs(y_b - y_vddl) < BUS_PITCH:
                        y_b = y_vddl - BUS_PITCH
                    lo = Dev(f"BUSL_{net}", "bus", "", "", "", "", {}, up=True, chan=c.k)
                    hi = Dev(f"BUSH_{net}", "bus", "", "", "", "", {}, up=True, chan=c.k)
                    router.pin(net + "@L", lo, "B", "metal3", c.isl, end="via3")
                    x_hv = max(d.diff[2] for d in c.devs if not d.role.startswith("lv_") and net in (d.g, d.s, d.d))
                    router.pin(net, hi, "B", "metal3", (prev.xr + WIDE_M + 44, x_hv), end="via3")
                    router.set_y(lo, "B", y_b)
                    router.set_y(hi, "B", y_b)
                    buses.append((lo, hi, y_b))
                    y_b -= BUS_PITCH
        router.obstacles = [("metal1", d, gate_rect(d, st_of(d), zone)) for d in lv_all + rown] + \
            [("metal3", None, r) for _, r in vstacks]
        pick = None
        for pitch in PITCHES:
            router.pitch = pitch
            try:
                n = router.assign(y_t0)
            except ZapError as e:
                err = e
                continue
            if pick is None or (n - 1) * pitch < (pick[0] - 1) * pick[1]:
                pick = (n, pitch, router.track_of, router.nets)
        if pick is None:
            raise err
        ntr, router.pitch, router.track_of, router.nets = pick
        router.ty = {n: y_t0 + t * router.pitch for n, t in router.track_of.items()}

        # PMOS row: its metal2 one wide-metal spacing above the last track if every rising drop then
        # clears the PMOS gate bars, else the gate bars clear of the last track's via landings
        y_tl = y_t0 + (ntr - 1) * router.pitch
        p_below = max(gate_reach(d) for d in rowp)
        p_clear = max(tap_clear(d, False) for d in rowp)
        y_pmin = max(max(y_nt + TAP_MV // 2, y_it + h_lv) + NTAP_PTAP + TAP_MV + p_clear,
                     nw_top + WELL_HV_LV + NW_MV + TAP_MV + p_clear)
        n_obst = list(router.obstacles)
        for y_p in (max(y_tl + WIDE_M + M2W // 2, y_pmin), max(y_tl + LAND + M1S + p_below, y_pmin)):
            for d in rowp:
                d.y = y_p - d.geom.diff[1]
                for kind, y in pin_ys(d).items():
                    router.set_y(d, kind, y)
            router.obstacles = n_obst + [("metal1", d, gate_rect(d, st_of(d), zone)) for d in rowp]
            if isinstance(router._solve(), dict):
                break
        y_pb = y_p - p_clear - TAP_MV // 2                    # PMOS ring, bottom side (as high as it goes)
        y_pt = max(y_p + d.h + max(MV_PDIFF_NTAP + TAP_MV // 2, POLY_TAP + poly_tail(d) + TAP_MV // 2,
                                       rw // 2 + M1S + rail_clear(d)) for d in rowp)
        for d in rowp:
            d.rail_y, d.rail_edge = y_pt, y_pt - rw // 2

        return ntr, router, rown, rowp, (buses, vstacks), (xr, x_nr, x_pr, y_vddl, y_it, y_n, y_nt, y_t0, blk,
                                                y_p, y_pb, y_pt)

    # order of the shifter's devices in each row: the fewest channel tracks (net density), then
    # the shortest tracks (the rows' lengths do not depend on it); the next order is tried when the
    # channel cannot be routed without a dogleg. Ranked on the first channel; every channel the same.
    c0 = chans[0]

    def set_order(order):
        c0.s_n[:], c0.s_p[:] = order
        for c in chans[1:]:
            c.s_n[:] = [c.by[d.base] for d in c0.s_n]
            c.s_p[:] = [c.by[d.base] for d in c0.s_p]

    def search(routed: int = ORDERS_ROUTED):
        """The row order giving the lowest channel of the first `routed` orders that route."""
        ranked = sorted(((list(a), list(b)) for a in permutations(c0.s_n) for b in islice(permutations(c0.s_p), 720)),
                        key=lambda ab: channel_cost(ab, c0.s_n, c0.s_p, lambda: layout_x(best, 1), c0.devs, RAILS))
        err, done = None, []
        for k, order in enumerate(ranked[:ORDERS_TRIED]):
            set_order(order)
            try:
                geo = route_block()[5]
            except ZapError as e:
                err = e
                continue
            done.append((geo[9] - geo[5], k))      # channel: PMOS minus NMOS diffusion edge
            if len(done) == routed:
                break
        if not done:
            raise err
        return ranked[min(done)[1]]

    if bank:
        # the first PMOS row starts over the islands (as in a block) or further right: PMOS devices
        # over the islands add channel tracks (their drops meet the islands'), so a few starts are
        # tried; the bus drops of a channel rise among its devices or in room of their own in front
        # of it (fewer channel tracks, wider channels): each way is tried, the smallest bank kept
        # (and when nothing routes, the VDDL stacks get room of their own in the islands)
        tried, err = [], None
        for pad in (False, True):
            if pad:
                wells, ring_r, isl_r = place_islands(True)
                ring_r = ring_r or isl_r
                x_nl = isl_r + h_lv + LV_MV_TAP + TAP_MV // 2
                n0 = x_nl + TAP_MV // 2 + MV_NDIFF_PTAP
            for room in (0, 1):
                for x0 in sorted({p0 + (n0 - p0) * i // 4 for i in range(5)}):
                    ps0[0], bus_room[0] = x0, room
                    try:
                        order = search(BANK_ORDERS_ROUTED)
                        set_order(order)
                        geo = route_block()[5]
                    except ZapError as e:
                        err = e
                        continue
                    tried.append((max(geo[1], geo[2]) * geo[11], room, x0, order))
            if tried:
                break
        if not tried:
            raise err
        _, bus_room[0], ps0[0], order = min(tried, key=lambda t: t[:3])
    elif len(lv_all) > 2:
        # a wide island (enable gate): the PMOS shifter part may move right, away from the island,
        # as far as the NMOS shifter part (island included) reaches without moving the cell
        # boundary; fewer of its drops meet the island's. Of the starts tried the smallest block.
        rows = layout_x(best, 1)[1][0]
        slack = max(0, rows[0][-1].diff[2] - rows[1][-1].diff[2])
        tried, err = [], None
        for x0 in sorted({p0, p0 + slack // 2 - slack // 2 % 2, p0 + slack - slack % 2}):
            ps0[0] = x0
            try:
                order = search()
                set_order(order)
                geo = route_block()[5]
            except ZapError as e:
                err = e
                continue
            tried.append((max(geo[1], geo[2]) * geo[11], x0, order))
        if not tried:
            raise err
        _, ps0[0], order = min(tried, key=lambda t: t[:2])
    else:
        order = search()
    set_order(order)
    ntr, router, rown, rowp, (buses, vstacks), geo = route_block()
    (xr, x_nr, x_pr, y_vddl, y_it, y_n, y_nt, y_t0, blk, y_p, y_pb, y_pt) = geo

    # --- cells and wiring (a bank is one cell)
    if bank:
        cells = {"shifter": blk, "driver": blk}
    else:
        cells = {"shifter": Cell(f"{topo}_shifter"), "driver": Cell(f"{topo}_driver")}
    for d in lv_all + rown + rowp:
        if cells[d.cell] is not blk:
            cells[d.cell].devs.append(d)
    for d in lv_all + rown + rowp:
        if not d.out:
            wire_device(cells[d.cell], d, router)
    for c in chans:
        c.strap = (c.st.s0, y_n + WIDE_M, c.st.xr, y_p - WIDE_M)
        for d in (c.on, c.op):
            wire_output(cells["driver"], blk, d, router, c.st, c.strap, zone,
                        fault if d is on0 else None)
    router.draw(y_t0)
    for lo, hi, y_b in buses:                  # the metal4 bus lines between their two drops
        xa = [(r[0] + r[2]) // 2 for r in (router.drops[(lo.name, "B")], router.drops[(hi.name, "B")])]
        blk.add("metal4", (min(xa) - V3 // 2 - 8, y_b - M4W // 2, max(xa) + V3 // 2 + 8, y_b + M4W // 2))
    for xv, r3 in vstacks:                     # VDDL: via1, metal2, via2, metal3, via3 on each bar
        blk.add("via1", (xv - V1 // 2, y_vddl - V1 // 2, xv + V1 // 2, y_vddl + V1 // 2))
        blk.add("metal2", (xv - V2 // 2 - V2X, y_vddl - M2W // 2, xv + V2 // 2 + V2X, y_vddl + M2W // 2))
        blk.add("via2", (xv - V2 // 2, y_vddl - V2 // 2, xv + V2 // 2, y_vddl + V2 // 2))
        blk.add("metal3", r3)
        blk.add("via3", (xv - V3 // 2, y_vddl - V3 // 2, xv + V3 // 2, y_vddl + V3 // 2))
    if vstacks:
        xs = [xv for xv, _ in vstacks]
        blk.add("metal4", (min(xs) - V3 // 2 - 8, y_vddl - M4W // 2, max(xs) + V3 // 2 + 8, y_vddl + M4W // 2))

    # the OUT straps, their via1 onto both plates, the pins
    driver = cells["driver"]
    for c in chans:
        strap = c.strap
        c.pin = pin = (c.st.s0, y_nt + TAP_MV // 2 + 2, c.st.xr, y_pb - TAP_MV // 2 - 2)
        if fault == "open_out" and c.k == 0:   # the pin piece cut off the strap (and no via into it)
            driver.add("metal1", (strap[0], strap[1], strap[2], pin[1] - M1S - 2))
            driver.add("metal1", (strap[0], pin[3] + M1S + 2, strap[2], strap[3]))
            for a, b in ((strap[1], pin[1] - M1S - 2), (pin[3] + M1S + 2, strap[3])):
                if b - a >= V1 + 2 * V1X + 20:
                    driver.add("via1", (strap[0] + 20, a + 10, strap[2] - 20, b - 10))
            blk.add("metal1", pin)
        else:
            driver.add("metal1", strap)
            driver.add("via1", (strap[0] + 20, strap[1] + 20, strap[2] - 20, strap[3] - 20))
        driver.add("metal2", (c.st.s0, c.on.diff[1], c.st.xr, c.op.diff[3]))

    # --- rings, wells, rails
    gapspec = None
    if fault == "guard_ring_gap":
        mid = (0 + ring_r) // 2
        gapspec = ("t", mid - 60, mid + 60)
    ring(blk, (0, 0, ring_r, y_it), "lvp", gapspec)
    ring(blk, (x_nl, 0, x_nr, y_nt), "mvp")
    ring(blk, (x_pl, y_pb, x_pr, y_pt), "mvn")
    hvnw = (x_pl - TAP_MV // 2 - NW_MV, y_pb - TAP_MV // 2 - NW_MV, x_pr + TAP_MV // 2 + NW_MV,
            y_pt + TAP_MV // 2 + NW_MV)
    blk.add("nwell", hvnw)
    # HV implant: the PMOS n-well, and the NMOS ring grown by 0.185 up to it (one region)
    blk.hvi = [hvnw, (x_nl - TAP_MV // 2 - HVI_GROW, -TAP_MV // 2 - HVI_GROW,
                      max(hvnw[2], x_nr + TAP_MV // 2 + HVI_GROW), hvnw[1] + 10)]
    lvnw = next(w.nw for w in wells if chans[0].lvp[0] in w.devs)
    if fault == "well_spacing":         # HV n-well reaching down towards the LV n-well
        blk.add("nwell", (lvnw[0], lvnw[3] + iu(p["fault_well_gap"]), lvnw[2], y_pb))
    vddls = []
    for w in wells:
        blk.add("nwell", w.nw)
        # the n-well's VDDL n-tap bar, under its LV PMOS, its n-implant kept clear of the LV
        # NMOS implants beside the well (nsdm.2: no notch where the two would meet)
        x0, x1 = w.devs[0].diff[0], max(w.devs[-1].diff[2], (w.stack_x or 0) + V2 // 2 + V2X)
        for d in lv_all:
            if d.nmos and d.diff[0] >= w.x1:
                x1 = min(x1, d.x + d.geom.halo[0] - NSDM_TAP - NSDM_S)
            elif d.nmos and d.diff[2] <= w.x0:
                x0 = max(x0, d.x + d.geom.halo[2] + NSDM_TAP + NSDM_S)
        vt = (x0, y_vddl - h_lv, x1, y_vddl + h_lv)
        blk.add("nsubdiff", vt)
        if vt[2] - vt[0] >= CONT + 40:
            blk.add("nsubdiffcont", (vt[0] + 30, vt[1], vt[2] - 30, vt[3]))
            blk.add("viali", (vt[0] + 30, vt[1], vt[2] - 30, vt[3]))
        blk.add("locali", vt)
        if vt[2] - vt[0] < CONT + 40:
            raise ZapError(f"layout {topo}: no room for the VDDL n-tap under the LV PMOS {w.devs[0].name}")
        vddls.append((w.devs[0].diff[0], y_vddl - 30, max(w.devs[-1].diff[2], (w.stack_x or 0) + V2 // 2 + V2X),
                      y_vddl + 30))
        blk.add("metal1", vddls[-1])
    vddl = vddls[0]
    vss = (-h_lv, -rw // 2, x_nr + TAP_MV // 2, rw // 2)
    vddh = (x_pl - TAP_MV // 2, y_pt - rw // 2, x_pr + TAP_MV // 2, y_pt + rw // 2)
    blk.add("metal1", vss)
    blk.add("metal1", vddh)
    for a, b, y in ((60, ring_r - 60, 0), (x_nl + 60, x_nr - 60, 0), (x_pl + 60, x_pr - 60, y_pt)):
        blk.add("viali", (a, y - MCON // 2, b, y + MCON // 2))
    if fault == "vddh_vddl_short":      # metal4 jumper from the VDDL bar up to the VDDH rail
        xj = vddl[0] + 60
        for y in (y_vddl, y_pt):
            blk.add("via1", (xj - 26, y - 26, xj + 26, y + 26))
            blk.add("metal2", (xj - 40, y - 40, xj + 40, y + 40))
            blk.add("via2", (xj - 28, y - 28, xj + 28, y + 28))
            blk.add("metal3", (xj - 45, y - 45, xj + 45, y + 45))
            blk.add("via3", (xj - 32, y - 32, xj + 32, y + 32))
        blk.add("metal4", (xj - 50, y_vddl - 50, xj + 50, y_pt + 50))

    # --- ports (metal1) and the driver output-stage terminal markers (GDS 201+, added after Magic)
    base_pins = BLOCK_PINS[topo]
    lv_in = [n for n in base_pins if n not in ("OUT",) and n not in RAILS]    # IN (EN): LV gates

    def gate_pin(c: Chan, net: str) -> Rect:
        for d in c.lvn + c.lvp:
            if d.g in (net, net + "@L"):
                return d.gate_bar
        raise ZapError(f"layout {topo}: no LV gate on pin {net}")
    if bank:
        pins = [f"{n}{c.k}" for n in lv_in for c in chans] + [f"OUT{c.k}" for c in chans] + ["VDDL", "VDDH", "VSS"]
        rects = {f"OUT{c.k}": c.pin for c in chans}
        rects.update({f"{n}{c.k}": gate_pin(c, f"{n}{c.k}") for n in lv_in for c in chans})
    else:
        pins = list(base_pins)
        rects = {n: gate_pin(chans[0], n) for n in lv_in}
        rects["OUT"] = chans[0].pin
    rects.update({"VDDL": vddl, "VDDH": vddh, "VSS": vss})
    blk.labels = [{"text": n, "layer": "metal1", "rect": rects[n], "port": i + 1} for i, n in enumerate(pins)]
    marks = [{"OUT": c.pin, "VDDH": (c.op.diff[0], vddh[1], c.op.diff[2], vddh[3]),
              "VSS": (c.on.diff[0], vss[1], c.on.diff[2], vss[3])} for c in chans]
    if bank:
        # a terminal marker covers metal of its own net only: a rail's marker keeps to the part of
        # the rail that no metal4 line (the channels' bus lines, the VDDL line) crosses
        lines = [r for layer, r in blk.rects if layer == "metal4"]
        marks = [{t: (r if t == "OUT" else _clear_band(r, lines)) for t, r in m.items()} for m in marks]
    blk.marks = marks[0] if not bank else {(c.k, t): r for c in chans for t, r in marks[c.k].items()}

    footprint = sum(d.w * d.h for d in devs) * IU * IU
    straps = [{"metal": metal, "width": round((c.strap[2] - c.strap[0]) * IU, 3),
               "length": round((c.strap[3] - c.strap[1]) * IU, 3),
               "rect": tuple(round(v * IU, 3) for v in c.strap), "required": hs["width"]} for c in chans]
    out = {"block": blk, "devs": devs, "footprint": footprint, "strap": straps[0], "straps": straps,
           "pins": pins, "channels": channels,
           "out_devices": (on0.name, chans[0].op.name),
           "out_by_channel": [(c.on.name, c.op.name) for c in chans],
           "lv_nwells": [tuple(round(v * IU, 3) for v in w.nw) for w in wells]}
    if bank:
        blk.uses = [{"cell": d.geom.spec.name, "x": d.x, "y": d.y, "inst": f"X{d.name}"} for d in devs]
        return out
    # --- the cell boundary between shifter and driver (prBoundary drawn on the GDS, sky130_magic.py)
    shifter, driver = cells["shifter"], cells["driver"]
    x_cut = chans[0].x_cut
    x_cut -= x_cut % 2
    for c in (shifter, driver):
        for layer, r in c.rects:
            if (r[0] < x_cut) if c is driver else (r[2] > x_cut):
                raise ZapError(f"layout: {c.name} {layer} {r} crosses the cell boundary x = {x_cut}")
        c.uses = [{"cell": d.geom.spec.name, "x": d.x, "y": d.y, "inst": f"X{d.name}"} for d in c.devs]
    blk.uses = [{"cell": shifter.name, "x": 0, "y": 0, "inst": "Xshifter"},
                {"cell": driver.name, "x": 0, "y": 0, "inst": "Xdriver"}]
    return {**out, "shifter": shifter, "driver": driver, "x_cut": x_cut * IU}


def tcl_cells(cells: list[Cell]) -> list[dict]:
    """Cells in the shape the draw template wants."""
    return [{"name": c.name, "uses": c.uses, "rects": c.rects, "labels": c.labels} for c in cells]
