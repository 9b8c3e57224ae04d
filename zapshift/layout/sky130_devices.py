"""SKY130 device cells from Magic's own generators, cached by sizing, and read back as geometry.

Each transistor of a sizing record becomes one Magic device cell (`magic::gencell`, no guard ring:
the floorplan draws one shared ring per row), generated once per (model, w per finger, l, nf, gate
side, gate metal) into build/sky130/_kit/devices_v<N>/. Its .mag file is read back (text) so the
floorplan can wire to the cell's own metal: the source/drain metal1 columns and the gate contacts.
Units: Magic internal units (1 iu = 0.005 um), the unit of the .mag files and of every drawing
command the flow writes.
"""
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ZapError, build_dir, tools
from ..tools import describe_ended
from ..kit import Kit

GEN_VERSION = 4                 # bump when the generator call changes (cache key)
IU = 0.005                      # um per Magic internal unit (magscale 1 2 on a 0.01 um lambda)

Rect = tuple[int, int, int, int]

DIFF_LAYERS = {
    "lv_nmos": ("ndiff", "ndiffc", "nmos"),
    "lv_pmos": ("pdiff", "pdiffc", "pmos"),
    "hv_nmos": ("mvndiff", "mvndiffc", "mvnmos"),
    "hv_pmos": ("mvpdiff", "mvpdiffc", "mvpmos"),
}


def iu(um: float) -> int:
    return int(round(um / IU))


@dataclass
class DevSpec:
    """One device cell to generate. w is per finger (um, on the 0.01 um grid). `up`: gate contacts
    above the diffusion (else below); `gvia`: the generator's mcon + metal1 on every gate contact
    (off for output-stage devices, whose gate row is crossed by the OUT strap in metal1)."""
    role: str
    model: str
    wf: float
    l: float
    nf: int
    up: bool = True
    gvia: bool = True

    @property
    def nmos(self) -> bool:
        return self.role.endswith("nmos")

    @property
    def name(self) -> str:
        tag = {"lv_nmos": "ln", "lv_pmos": "lp", "hv_nmos": "hn", "hv_pmos": "hp"}[self.role]
        return (f"zd_{tag}_w{self.wf:.2f}_l{self.l:.2f}_f{self.nf}_"
                f"{'t' if self.up else 'b'}{'m' if self.gvia else 'l'}").replace(".", "p")

    def tcl(self) -> dict:
        return {"name": self.name, "model": self.model, "wf": f"{self.wf:.2f}", "l": f"{self.l:.2f}",
                "nf": self.nf, "topc": int(self.up), "botc": int(not self.up),
                "viagate": 100 if self.gvia else 0}


@dataclass
class DevGeom:
    """What the wiring needs of one generated device cell (cell coordinates, iu)."""
    spec: DevSpec
    diff: Rect                  # the transistor proper: diffusion under and beside the gates
    bbox: Rect                  # everything drawn (the generator's n-well included)
    columns: list[Rect]         # source/drain metal1 columns, left to right (column 0 = source)
    pads: list[Rect]            # gate contact pads (metal1 if spec.gvia, else local interconnect)
    gate_poly: Rect             # span of the gate contact row: poly pads
    gate_li: Rect               # and their local interconnect pads
    poly: Rect                  # every poly of the cell
    halo: Rect = (0, 0, 0, 0)   # extent in GDS: every layer Magic writes (implants, HVI included)
    layers: dict = field(default_factory=dict)

    @property
    def width(self) -> int:
        return self.diff[2] - self.diff[0]

    @property
    def height(self) -> int:
        return self.diff[3] - self.diff[1]

    @property
    def gate_row(self) -> tuple[int, int]:
        """y range of the gate contact row beyond the diffusion (poly pads, metal on them)."""
        ys = [self.gate_poly[1], self.gate_poly[3]] + [p[1] for p in self.pads] + [p[3] for p in self.pads]
        return min(ys), max(ys)


def finger_width(w: float, nf: int) -> float:
    """Per-finger width on the 0.01 um grid (the generator centres the diffusion on the origin)."""
    return round(w / nf + 1e-9, 2)


def spec_for(kit: Kit, role: str, d: dict, wscale: float = 1.0, l: float | None = None,
             up: bool = True, gvia: bool = True) -> DevSpec:
    return DevSpec(role, kit.device(role)["model"], finger_width(d["w"] * wscale, d["nf"]),
                   round(l if l is not None else d["l"], 2), int(d["nf"]), up, gvia)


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
            f, g = tmp / f"{name}.mag", tmp / f"{name}.gds"
            if f"ZAPDEV {name}" not in out or not f.exists() or not g.exists():
                raise ZapError(f"magic: device generator did not write {name} (see {tmp / 'gen.log'})")
            g.replace(d / f"{name}.gds")
            f.replace(d / f"{name}.mag")            # atomic, and last: a cached .mag has its .gds
        for f in tmp.iterdir():
            f.unlink()
        tmp.rmdir()
    return {s.name: read_device(d / f"{s.name}.mag", s) for s in specs}


def read_mag(path: Path) -> tuple[dict[str, list[Rect]], dict[str, str]]:
    layers: dict[str, list[Rect]] = {}
    props: dict[str, str] = {}
    cur = None
    scale = 2                   # without a 'magscale' line the file is in lambda (2 iu)
    for line in path.read_text().splitlines():
        if line.startswith("magscale "):
            num, den = (int(v) for v in line.split()[1:3])
            scale = 2 * num // den
            continue
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
            continue
        if cur and line.startswith("rect "):
            layers.setdefault(cur, []).append(tuple(scale * int(v) for v in line.split()[1:5]))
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


def _span(rects) -> Rect:
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def read_device(path: Path, spec: DevSpec) -> DevGeom:
    layers, _ = read_mag(path)
    diff_l, cont_l, gate_l = DIFF_LAYERS[spec.role]
    if gate_l not in layers or diff_l not in layers:
        raise ZapError(f"{path}: no {gate_l} transistor found (not a generated {spec.model} cell?)")
    diff = _span(layers[diff_l] + layers.get(cont_l, []) + layers[gate_l])
    allr = [r for k, rs in layers.items() if k != "checkpaint" for r in rs]
    bbox = _span(allr)
    mid = (diff[1] + diff[3]) // 2
    m1 = merged(layers.get("metal1", []) + layers.get("viali", []))
    columns = sorted((b for b in m1 if b[1] <= mid <= b[3] and diff[0] <= b[0] and b[2] <= diff[2]),
                     key=lambda b: b[0])
    pcs = [r for r in layers.get("polycont", []) if (r[1] >= diff[3] if spec.up else r[3] <= diff[1])]
    if spec.gvia:
        pads = sorted(b for b in m1 if (b[1] >= diff[3] if spec.up else b[3] <= diff[1]))
    else:
        pads = sorted(b for b in merged(layers.get("locali", []) + pcs)
                      if any(b[0] <= p[0] and p[2] <= b[2] and b[1] <= p[1] and p[3] <= b[3] for p in pcs))
    if len(columns) != spec.nf + 1 or len(pads) != spec.nf or len(pcs) != spec.nf:
        raise ZapError(f"{path}: unexpected generator geometry ({len(columns)} source/drain columns, "
                       f"{len(pads)} gate contacts for nf={spec.nf})")
    py0, py1 = min(r[1] for r in pcs), max(r[3] for r in pcs)

    def row_span(layer: str, grow: int) -> Rect:
        rs = [r for r in layers.get(layer, []) + pcs if r[1] < py1 and r[3] > py0]
        return (min(r[0] for r in rs), py0 - grow, max(r[2] for r in rs), py1 + grow)
    return DevGeom(spec, diff, bbox, columns, pads, gate_poly=row_span("poly", 16),
                   gate_li=row_span("locali", 0), poly=_span(layers["poly"]), halo=gds_extent(path, spec.name),
                   layers=layers)


def gds_extent(mag: Path, cell: str) -> Rect:
    """The cell's bounding box in the GDS Magic wrote beside the .mag (iu)."""
    import klayout.db as kdb
    gds = mag.with_suffix(".gds")
    if not gds.exists():
        raise ZapError(f"{gds}: missing (device cache written by an older generator?)")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()             # Magic names the cell after the path it was saved to
    if len(tops) != 1 or not tops[0].name.endswith(cell):
        raise ZapError(f"{gds}: expected the one cell {cell}, found {[c.name for c in tops]}")
    c = tops[0]
    b = c.dbbox()
    return (int(round(b.left / IU)), int(round(b.bottom / IU)), int(round(b.right / IU)), int(round(b.top / IU)))
