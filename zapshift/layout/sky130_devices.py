"""SKY130 device cells from Magic's own generators, cached by sizing, and read back as geometry.

Each transistor of a sizing record becomes one Magic device cell (`magic::gencell`, guard ring on),
generated once per (model, w per finger, l, nf, orientation) into build/sky130/_kit/devices/.
Its .mag file is read back (text) so the floorplan can wire to the cell's own metal: the
source/drain metal1 columns, the gate contacts and the guard ring. Units: Magic internal units
(1 iu = 0.005 um), the unit of the .mag files and of every drawing command the flow writes.
"""
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ZapError, build_dir, tools
from ..tools import describe_ended
from ..kit import Kit

GEN_VERSION = 2                 # bump when the generator call changes (cache key)
IU = 0.005                      # um per Magic internal unit (magscale 1 2 on a 0.01 um lambda)

Rect = tuple[int, int, int, int]


def iu(um: float) -> int:
    return int(round(um / IU))


@dataclass
class DevSpec:
    """One device cell to generate. w is per finger (um, on the 0.01 um grid)."""
    role: str
    model: str
    wf: float
    l: float
    nf: int
    glc: int = 1                # contacts on the ring's left side (0 where it shares a ring side)
    gbc: int = 1                # contacts on the ring's bottom side

    @property
    def nmos(self) -> bool:
        return self.role.endswith("nmos")

    @property
    def name(self) -> str:
        tag = {"lv_nmos": "ln", "lv_pmos": "lp", "hv_nmos": "hn", "hv_pmos": "hp"}[self.role]
        return f"zd_{tag}_w{self.wf:.2f}_l{self.l:.2f}_f{self.nf}_c{self.glc}{self.gbc}".replace(".", "p")

    # NMOS: gate contacts on top (towards the routing channel); PMOS: at the bottom. The ring's
    # metal contacts to the supply rail are drawn along whole rows by the floorplan.
    def tcl(self) -> dict:
        n = self.nmos
        return {"name": self.name, "model": self.model, "wf": f"{self.wf:.2f}", "l": f"{self.l:.2f}",
                "nf": self.nf, "topc": int(n), "botc": int(not n), "glc": self.glc, "gbc": self.gbc}


@dataclass
class DevGeom:
    """What the wiring needs of one generated device cell (cell coordinates, iu)."""
    spec: DevSpec
    ring: Rect                  # guard ring centre line (FIXED_BBOX)
    bbox: Rect                  # everything drawn (wells included)
    columns: list[Rect]         # source/drain metal1 columns, left to right (column 0 = source)
    gates: list[Rect]           # gate contact metal1 pieces (on the channel side)
    rail: Rect                  # the ring's rail-side line (metal1 drawn there by the floorplan)
    diff: tuple[int, int]       # diffusion y range
    gate_poly: Rect = (0, 0, 0, 0)   # span of the gate contact row: poly pads
    gate_li: Rect = (0, 0, 0, 0)     # and their local interconnect pads
    layers: dict = field(default_factory=dict)

    @property
    def width(self) -> int:
        return self.ring[2] - self.ring[0]

    @property
    def height(self) -> int:
        return self.ring[3] - self.ring[1]


def finger_width(w: float, nf: int) -> float:
    """Per-finger width on the 0.01 um grid (the generator centres the diffusion on the origin)."""
    return round(w / nf + 1e-9, 2)


def spec_for(kit: Kit, role: str, d: dict, scale: float = 1.0, glc: int = 1, gbc: int = 1) -> DevSpec:
    return DevSpec(role, kit.device(role)["model"], finger_width(d["w"] * scale, d["nf"]),
                   round(d["l"], 2), int(d["nf"]), glc, gbc)


def cache_dir() -> Path:
    d = build_dir("sky130") / f"devices_v{GEN_VERSION}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_magic(kit: Kit, script: Path, cwd: Path, log: Path, timeout: int = 300) -> str:
    """Magic in batch with the kit's rc file; returns stdout+stderr (also written to log)."""
    kit.require_tools(["magic"])
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.tool_path("magicrc")), str(script)]
    try:
        p = tools.run(cmd, cwd=cwd, env=kit.env(), timeout=timeout, source=kit.source("need"), what="magic")
    except tools.ToolTimeout as e:
        raise ZapError(f"magic: {script} did not finish in {timeout} s (log {log}); {describe_ended(e.ended)}") from None
    out = p.stdout + p.stderr
    log.write_text(out)
    return out


def ensure_devices(kit: Kit, specs: list[DevSpec]) -> dict[str, DevGeom]:
    """Generate every device cell not yet in the cache, then read all of them back."""
    from ..netlist import render
    d = cache_dir()
    todo = {s.name: s for s in specs if not (d / f"{s.name}.mag").exists()}
    if todo:
        tag = f"gen{time.monotonic_ns()}"
        tmp = d / tag
        tmp.mkdir()
        script = tmp / "gen.tcl"
        render(kit, "magic/sky130_devices.tcl.j2", script, devices=[s.tcl() for s in todo.values()],
               outdir=str(tmp))
        out = run_magic(kit, script, tmp, tmp / "gen.log")
        for name in todo:
            f = tmp / f"{name}.mag"
            if f"ZAPDEV {name}" not in out or not f.exists():
                raise ZapError(f"magic: device generator did not write {name} (see {tmp / 'gen.log'})")
            f.replace(d / f"{name}.mag")            # atomic: a cached cell is always whole
        for f in tmp.iterdir():
            f.unlink()
        tmp.rmdir()
    return {s.name: read_device(d / f"{s.name}.mag", s) for s in specs}


def read_mag(path: Path) -> tuple[dict[str, list[Rect]], dict[str, str]]:
    layers: dict[str, list[Rect]] = {}
    props: dict[str, str] = {}
    cur = None
    for line in path.read_text().splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
            continue
        if cur and line.startswith("rect "):
            layers.setdefault(cur, []).append(tuple(int(v) for v in line.split()[1:5]))
        elif cur == "properties" and line.startswith("string "):
            _, key, val = line.split(" ", 2)
            props[key] = val
    return layers, props


def merged(rects: list[Rect]) -> list[Rect]:
    """Bounding boxes of the connected shapes formed by rects (touching or overlapping)."""
    import klayout.db as kdb
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(*r))
    reg.merged_semantics = True
    out = []
    for p in reg.merged().each():
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return out


def read_device(path: Path, spec: DevSpec) -> DevGeom:
    layers, props = read_mag(path)
    if "FIXED_BBOX" not in props:
        raise ZapError(f"{path}: no FIXED_BBOX property (not a generated device cell?)")
    ring = tuple(int(v) for v in props["FIXED_BBOX"].split())
    gate_layer = next((k for k in ("mvnmos", "mvpmos", "nmos", "pmos") if k in layers), None)
    if gate_layer is None:
        raise ZapError(f"{path}: no transistor gate found")
    gy0 = min(r[1] for r in layers[gate_layer])
    gy1 = max(r[3] for r in layers[gate_layer])
    allr = [r for k, rs in layers.items() if k != "checkpaint" for r in rs]
    bbox = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    m1 = merged(layers.get("metal1", []) + layers.get("viali", []))
    mid = (gy0 + gy1) // 2
    columns = sorted((b for b in m1 if b[1] <= mid <= b[3] and b[2] - b[0] < (gy1 - gy0) + 200
                      and ring[0] < b[0] and b[2] < ring[2]), key=lambda b: b[0])
    if spec.nmos:
        gates = [b for b in m1 if b[1] >= gy1 and b[3] < ring[3] - 20]
        rail = (ring[0], ring[1] - 23, ring[2], ring[1] + 23)
    else:
        gates = [b for b in m1 if b[3] <= gy0 and b[1] > ring[1] + 20]
        rail = (ring[0], ring[3] - 23, ring[2], ring[3] + 23)
    if len(columns) != spec.nf + 1 or len(gates) != spec.nf:
        raise ZapError(f"{path}: unexpected generator geometry ({len(columns)} source/drain columns, "
                       f"{len(gates)} gate contacts for nf={spec.nf})")
    # the gate contact row: poly pads (contact + 0.08 poly surround) and their li pads
    y0, y1 = min(g[1] for g in gates), max(g[3] for g in gates)
    pcs = [r for r in layers.get("polycont", []) if r[1] < y1 and r[3] > y0]
    py0, py1 = min(r[1] for r in pcs), max(r[3] for r in pcs)

    def row_span(layer: str, grow: int) -> Rect:
        rs = [r for r in layers.get(layer, []) if r[1] < py1 and r[3] > py0
              and ring[0] + 40 < r[0] and r[2] < ring[2] - 40]
        return (min(r[0] for r in rs), py0 - grow, max(r[2] for r in rs), py1 + grow)
    return DevGeom(spec, ring, bbox, columns, sorted(gates), rail, (gy0, gy1),
                   gate_poly=row_span("poly", 16), gate_li=row_span("locali", 0), layers=layers)
