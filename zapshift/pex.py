"""Extraction and re-simulation: the built block, extracted by Magic, through the same benches.

    python -m zapshift pex --kit K --topology T [--corners ci|full] [--mc N]

1. layout: the block is built from its sizing record (zapshift/layout);
2. extraction: Magic extracts the whole flattened block (templates/magic/pex.tcl.j2), from the .mag
   cells it drew (SKY130) or from the KLayout GDS read with the kit's ihp-sg13g2.magicrc (SG13G2);
   `kits/<kit>.yaml pex.source` says which. The subckt keeps the block's name and pin order
   IN OUT VDDL VDDH VSS; zero-valued capacitors are dropped;
3. agreement: the extracted transistors, fingers merged, match the schematic's in count, model,
   W, L and connectivity (nets matched by their connections, ports by name);
4. the benches run on both views (`zapshift.sim.simulate(view=...)`), and reports/<kit>/<topology>/
   pex.md gives per row and corner: schematic, extracted, delta, limit, brief, verdict; the
   parasitic C on OUT and every internal node; the extracted resistance of the OUT strap against
   the hand analysis' prediction from the stackup XML.

Sign-off uses the C-only extraction (coupling caps kept between nets, `extract no resistance`):
Magic's RC mode (`extresist`) adds each coupling capacitance again to ground on every net that gets
a resistor network (magic issue 550), so its capacitances are too large; the totals per net of both
modes are printed side by side in pex.md. Wire resistance is covered separately: the OUT strap's
resistance is extracted from the drawn metal, and the RC netlist is simulated at typical as
information (pessimistic by the double-counted C).
"""
from __future__ import annotations

import math
import re
import shutil
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, ZapError, build_dir, plotting
from .kit import Kit, load_kit
from .netlist import load_record, render, render_block

PINS = ["IN", "OUT", "VDDL", "VDDH", "VSS"]


def subckt_of(built) -> str:
    """The extracted subckt's name: the topology for a block, the cell's own name (bank_<topology>)
    for a bank of channels."""
    return built.extra.get("subckt") or (built.cell if built.extra.get("channels") else built.topology)


def pins_of(built) -> list[str]:
    """The block's pins in subckt order: the generator's own list (Built.extra['pins'], e.g. a
    bank), else the topology's (netlist.BLOCK_PINS)."""
    from .netlist import BLOCK_PINS
    return list(built.extra.get("pins") or BLOCK_PINS.get(built.topology, PINS))
MODES = ("c", "rc")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUM = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?", re.I)


def si(text: str) -> float:
    """A SPICE number with its scale suffix ('4.97u', '3.1f', '0.5')."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------------ devices
@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # um, total (all fingers)
    l: float          # um
    nf: int = 1


def parse_devices(kit: Kit, text: str) -> list[Mos]:
    """The transistors of a SPICE subckt (X lines of kit models); sizes in um."""
    models = {kit.device(r)["model"] for r in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")}
    to_um = (lambda v: si(v) * 1e6) if kit["spice"]["unit"] == "u" else (lambda v: si(v))
    fk = kit["spice"]["fingers"]
    out = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) < 6 or not f[0][:1].upper() == "X" or f[5] not in models:
            continue
        kv = dict(t.split("=", 1) for t in f[6:] if "=" in t)
        out.append(Mos(f[0], f[1], f[2], f[3], f[4], f[5], to_um(kv["w"]), to_um(kv["l"]),
                       int(kv.get(fk, kv.get("nf", 1)))))
    return out


def merge_fingers(devs: list[Mos]) -> list[Mos]:
    """Parallel fingers (same model, gate, source/drain pair, bulk and L) as one device, W summed."""
    groups: dict[tuple, list[Mos]] = {}
    for m in devs:
        key = (m.model, m.g, tuple(sorted((m.d, m.s))), m.b, round(m.l, 4))
        groups.setdefault(key, []).append(m)
    out = []
    for (model, g, (d, s), b, l), ms in groups.items():
        out.append(Mos("+".join(sorted(m.name for m in ms)), d, g, s, b, model,
                       round(sum(m.w for m in ms), 4), l, sum(m.nf for m in ms)))
    return out


def match_nets(a: list[Mos], b: list[Mos], ports: list[str]) -> dict[str, str]:
    """Net names of graph b matched to graph a (ports by name, the rest by their connections):
    colour refinement over the device-net graph, shared colours across both graphs. Returns
    {net of b: net of a} for nets with a unique colour in both."""
    def nets(ds):
        return sorted({n for m in ds for n in (m.d, m.g, m.s, m.b)})
    na, nb = nets(a), nets(b)
    col = {("a", n): (n if n in ports else "?") for n in na}
    col.update({("b", n): (n if n in ports else "?") for n in nb})
    for _ in range(12):
        dev = {}
        for tag, ds in (("a", a), ("b", b)):
            for m in ds:
                dev[tag, m.name] = (m.model, round(m.w, 3), round(m.l, 3), col[tag, m.g],
                                    tuple(sorted((col[tag, m.d], col[tag, m.s]))), col[tag, m.b])
        new = {}
        for tag, ds, ns in (("a", a, na), ("b", b, nb)):
            inc: dict[str, list] = {n: [] for n in ns}
            for m in ds:
                inc[m.g].append((dev[tag, m.name], "g"))
                inc[m.d].append((dev[tag, m.name], "sd"))
                inc[m.s].append((dev[tag, m.name], "sd"))
                inc[m.b].append((dev[tag, m.name], "b"))
            for n in ns:
                new[tag, n] = (col[tag, n], tuple(sorted(inc[n], key=repr)))
        canon = {v: i for i, v in enumerate(sorted(set(new.values()), key=repr))}
        new = {k: (k[1] if k[1] in ports else f"#{canon[v]}") for k, v in new.items()}
        if len(set(new.values())) == len(set(col.values())):
            col = new
            break
        col = new
    ca = Counter(col["a", n] for n in na)
    cb = Counter(col["b", n] for n in nb)
    by_col = {col["a", n]: n for n in na if ca[col["a", n]] == 1}
    return {n: by_col[col["b", n]] for n in nb if cb[col["b", n]] == 1 and col["b", n] in by_col}


@dataclass
class Agreement:
    ok: bool
    schematic: int          # devices (fingers merged)
    extracted: int
    fingers: int            # extracted device instances before merging
    problems: list = field(default_factory=list)
    netmap: dict = field(default_factory=dict)   # extracted net -> schematic net


def compare(kit: Kit, schematic_text: str, extracted_text: str, pins: list[str] | None = None) -> Agreement:
    """Extracted transistors (fingers merged) against the schematic: count, model, W, L, nets."""
    sch = merge_fingers(parse_devices(kit, schematic_text))
    raw = parse_devices(kit, extracted_text)
    ext = merge_fingers(raw)
    if pins is None:
        head = next((ln.split() for ln in schematic_text.splitlines() if ln.lower().startswith(".subckt")), None)
        pins = head[2:] if head else PINS
    netmap = match_nets(sch, ext, pins)
    probs = []
    lab = lambda m: (m.model, round(m.w, 3), round(m.l, 3))  # noqa: E731
    cs, ce = Counter(map(lab, sch)), Counter(map(lab, ext))
    for k in sorted(set(cs) | set(ce)):
        if cs[k] != ce[k]:
            probs.append(f"{k[0]} W={k[1]} L={k[2]}: schematic {cs[k]}, extracted {ce[k]}")
    if not probs:
        want = {(m.model, round(m.w, 3), round(m.l, 3), m.g, tuple(sorted((m.d, m.s))), m.b) for m in sch}
        for m in ext:
            g = lambda n: netmap.get(n, "?" + n)  # noqa: E731
            key = (m.model, round(m.w, 3), round(m.l, 3), g(m.g), tuple(sorted((g(m.d), g(m.s)))), g(m.b))
            if key not in want:
                probs.append(f"extracted {m.name} ({m.model} W={m.w:g} L={m.l:g}) connects "
                             f"g={g(m.g)} d/s={g(m.d)}/{g(m.s)} b={g(m.b)}: no such schematic device")
    return Agreement(not probs, len(sch), len(ext), len(raw), probs, netmap)


# ------------------------------------------------------------------------------------ extraction
@dataclass
class Extracted:
    kit: str
    topology: str
    mode: str
    spice: Path              # the subckt, renamed to the topology, pins IN OUT VDDL VDDH VSS
    text: str
    caps: dict               # net -> total parasitic C (F): coupling to every other net + to ground
    resistors: int
    seconds: float


def _fix_subckt(text: str, flat: str, topology: str, where: Path, pins: list[str] = PINS) -> str:
    """Rename the flattened cell to the topology, put the pins in the block's order, drop 0 F caps."""
    out = []
    seen = False
    lines = []
    for ln in text.splitlines():             # join SPICE continuation lines (long port lists)
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    for ln in lines:
        f = ln.split()
        if f and f[0].lower() == ".subckt" and f[1] == flat:
            if sorted(f[2:]) != sorted(pins):
                raise ZapError(f"{where}: extracted ports {f[2:]}, expected {pins} (pin labels on the layout?)")
            ln = f".subckt {topology} {' '.join(pins)}"
            seen = True
        elif f and f[0].lower() == ".ends":
            ln = ".ends"
        elif f and f[0][:1].upper() == "C" and len(f) >= 4 and si(f[3]) == 0.0:
            continue
        out.append(ln)
    if not seen:
        raise ZapError(f"{where}: no .subckt {flat} in Magic's output")
    return "\n".join(out) + "\n"


def net_caps(text: str, pins: list[str] = PINS) -> dict[str, float]:
    """Total parasitic capacitance per net (F). In an RC netlist the sub-nodes of one net (joined by
    its resistors) are summed under the net's name (a port name where the net has one)."""
    parent: dict[str, str] = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    caps = []
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][:1].upper() == "R":
            a, b = find(f[1]), find(f[2])
            if a != b:
                parent[a] = b
        elif len(f) >= 4 and f[0][:1].upper() == "C":
            caps.append((f[1], f[2], si(f[3])))
    base = lambda n: re.sub(r"\.(n|t)\d+$", "", n)  # noqa: E731
    name: dict[str, str] = {}
    for n in list(parent):
        r = find(n)
        if base(n) in pins or r not in name:
            name[r] = base(n) if base(n) in pins or r not in name else name[r]
    total: dict[str, float] = {}
    for a, b, c in caps:
        for n in (a, b):
            if n in ("0", "gnd", "GND"):
                continue
            key = name.get(find(n), base(n)) if n in parent else base(n)
            total[key] = total.get(key, 0.0) + c
    return total


def extract(kit: Kit, built, mode: str = "c", outdir: Path | None = None) -> Extracted:
    """Magic extraction of a built block (zapshift.layout.Built)."""
    from .layout.sky130_devices import run_magic
    if mode not in MODES:
        raise ZapError(f"pex: unknown extraction mode '{mode}' (c or rc)")
    cfg = kit.data.get("pex") or {}
    source = cfg.get("source")
    if source not in ("gds", "mag"):
        raise ZapError(f"{kit.path}: field 'pex.source' should be 'gds' or 'mag', got {source!r}")
    t0 = time.monotonic()
    d = Path(outdir or built.outdir / "pex")
    ext = d / f"ext_{mode}"
    if ext.exists():
        shutil.rmtree(ext)
    ext.mkdir(parents=True)
    flat = f"{built.cell}_pexflat"
    raw = ext / f"{built.cell}_{mode}_raw.spice"
    script = ext / "pex.tcl"
    devdir = ""
    if source == "mag":
        from .layout.sky130_devices import cache_dir
        devdir = str(cache_dir())
        if not (built.outdir / f"{built.cell}.mag").exists():
            raise ZapError(f"pex: {built.outdir / (built.cell + '.mag')} missing (build the layout first)")
    render(kit, "magic/pex.tcl.j2", script, top=built.cell, flat=flat, source=source, gds=str(built.gds),
           devdir=devdir, magdir=str(built.outdir), extdir=str(ext), spice=str(raw), mode=mode,
           script=script.name)
    out = run_magic(kit, script, ext, ext / "pex.log")
    if "ZAPPEXDONE" not in out or not raw.exists():
        raise ZapError(f"magic: extraction of {built.gds} did not finish (see {ext / 'pex.log'})")
    pins = pins_of(built)
    text = _fix_subckt(raw.read_text(), flat, subckt_of(built), raw, pins)
    spice = d / f"{built.cell}_pex_{mode}.spice"
    head = (f"* {built.topology} on {kit.name}: Magic extraction ({'C only, coupling kept' if mode == 'c' else 'RC'})"
            f" of {built.gds.name}\n* written by zapshift pex; pins {' '.join(pins)}\n")
    tmp = spice.with_suffix(".tmp")
    tmp.write_text(head + text)
    tmp.replace(spice)
    nres = sum(1 for ln in text.splitlines() if ln[:1].upper() == "R")
    return Extracted(kit.name, built.topology, mode, spice, head + text, net_caps(text, pins), nres,
                     time.monotonic() - t0)


# ------------------------------------------------------------------------------------ strap
def strap_resistance(kit: Kit, built, work: Path) -> dict:
    """The OUT strap as drawn: the OUT net's strap-metal shapes inside the strap rectangle the
    generator reports (Built.extra['strap']), cut out with terminals at its two ends, extracted by
    Magic (as the stackup check does) and held against Rs(XML) x length / width."""
    import klayout.db as kdb
    from .stackup import magic_resistance, read_stackup, read_terminals, stackup_path
    st = built.extra.get("strap")
    if not st:
        raise ZapError(f"layout {kit.name}: the generator reports no OUT strap (Built.extra['strap'])")
    metal = st["metal"]
    x0, y0, x1, y1 = st["rect"]
    ly = kdb.Layout()
    ly.read(str(built.gds))
    top = ly.cell(built.cell)
    li = ly.find_layer(*kit["metals"][metal]["gds"])
    if li is None:
        raise ZapError(f"{built.gds}: no {metal} layer")
    box = kdb.DBox(x0, y0, x1, y1).to_itype(ly.dbu)
    metal_r = kdb.Region(top.begin_shapes_rec(li)).merged()
    piece = metal_r & kdb.Region(box)
    # the OUT piece: the part of the strap metal touching the OUT pin label's metal
    if piece.is_empty():
        raise ZapError(f"{built.gds}: no {metal} inside the reported strap rectangle {st['rect']}")
    # the current runs along the strap's length (the generator says which side that is)
    L = float(st.get("length", max(x1 - x0, y1 - y0)))
    along_x = abs((x1 - x0) - L) <= abs((y1 - y0) - L)
    w = (y1 - y0) if along_x else (x1 - x0)
    cut = kdb.Layout()
    cut.dbu = ly.dbu
    c = cut.create_cell(f"strap_{built.cell}")
    c.shapes(cut.layer(*kit["metals"][metal]["gds"])).insert(piece)
    # terminal markers: thin bands across the strap's two ends, inside the rectangle
    (_, ma), (_, mb) = list(kit["markers"].items())[:2]
    e = 0.05
    if along_x:
        a, b = kdb.DBox(x0, y0, x0 + e, y1), kdb.DBox(x1 - e, y0, x1, y1)
    else:
        a, b = kdb.DBox(x0, y0, x1, y0 + e), kdb.DBox(x0, y1 - e, x1, y1)
    c.shapes(cut.layer(*ma)).insert(a)
    c.shapes(cut.layer(*mb)).insert(b)
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"strap_{built.cell}.gds"
    cut.write(str(gds))
    ta, tb, _ = read_terminals(kit, metal, gds)
    r = magic_resistance(kit, metal, gds, ta, tb, work)
    layers = read_stackup(stackup_path(kit))
    length = ((x1 - x0) if along_x else (y1 - y0)) - 2 * e
    rs = layers[metal]["rs"]
    return {"metal": metal, "width": w, "length": length, "r_magic": r, "rs_xml": rs,
            "r_pred": rs * length / w, "width_hand": _hand_width(kit)}


def _hand_width(kit: Kit) -> float:
    from .hand import strap
    return strap(kit)["width"]


# ------------------------------------------------------------------------------------ the step
# The schematic view is the reference that shows what extraction costs; the sign-off figures are
# the extracted view's. It runs at the CI corners (typical and the extremes) without Monte Carlo:
# at the full set it doubled a sign-off's simulation time (issue 13: the study's time budget) and
# decided nothing. `schematic="same"` runs it at the extracted view's corners and Monte Carlo.
SCHEMATIC_CORNERS = "ci"


@dataclass
class PexResult:
    kit: str
    topology: str
    corners: str
    mc: int
    built: object
    c_only: Extracted
    rc: Extracted | None
    agreement: Agreement
    sch: object                 # sim.SimResult, schematic view (at SCHEMATIC_CORNERS, no Monte Carlo)
    ext: object                 # sim.SimResult, extracted view (C only): the sign-off figures
    rc_typ: object | None       # sim.SimResult of the RC netlist at typical (information)
    strap: dict | None
    strap_error: str | None = None
    schematic: str = SCHEMATIC_CORNERS     # the schematic view's corners: "ci" or "same" (as the extracted)

    @property
    def sch_scope(self) -> str:
        """The schematic view's corners and Monte Carlo, in words."""
        if self.schematic == "same" or self.corners == "ci":
            return f"{self.corners} corners, {self.mc if self.schematic == 'same' else 0}-run Monte Carlo"
        return "ci corners, no Monte Carlo"

    @property
    def ok(self) -> bool:
        return self.agreement.ok and self.ext.ok


def run_block(kit: Kit, topology: str, corners: str = "ci", mc: int = 40, jobs: int | None = None,
              quiet: bool = False, rec: dict | None = None, outdir: Path | None = None,
              with_rc: bool = True, built=None, schematic: str = SCHEMATIC_CORNERS) -> PexResult:
    """Build (unless `built` is given), extract, check the devices, run both views (the schematic
    at the CI corners without Monte Carlo unless schematic == "same")."""
    from . import sim
    from .layout import build
    if schematic not in ("ci", "same"):
        raise ZapError(f"pex: schematic corners '{schematic}', expected 'ci' or 'same'")
    rec = rec or load_record(kit, topology)
    base = Path(outdir or build_dir(kit.name, topology) / "pex")
    if built is None:
        built = build(kit, topology, rec=rec, outdir=base / "layout")
    c_only = extract(kit, built, "c", base)
    rc = extract(kit, built, "rc", base) if with_rc else None
    agr = compare(kit, render_block(kit, rec), c_only.text)
    if not agr.ok:
        raise ZapError(f"pex {kit.name}/{topology}: extracted devices differ from the schematic:\n  "
                       + "\n  ".join(agr.problems[:8]))
    ci = corners == "ci"
    same = schematic == "same"
    sch = sim.simulate(kit, topology, rec=rec, ci=ci if same else True, mc_runs=mc if same else 0, jobs=jobs,
                       quiet=quiet, outdir=base / "sim_schematic")
    ext = sim.simulate(kit, topology, rec=rec, ci=ci, mc_runs=mc, jobs=jobs, quiet=quiet,
                       outdir=base / "sim_extracted", view="extracted", block_text=c_only.text)
    rc_typ = None
    if rc is not None:
        rc_typ = sim.simulate(kit, topology, rec=rec, ci=True, mc_runs=0, jobs=jobs, quiet=quiet,
                              outdir=base / "sim_rc", view="extracted", block_text=rc.text,
                              rows=["tpd_typ", "energy"], waves=False, spec=_typical_only())
    strap, err = None, None
    try:
        strap = strap_resistance(kit, built, base / "strap")
    except ZapError as e:
        err = str(e)
    return PexResult(kit.name, topology, corners, mc, built, c_only, rc, agr, sch, ext, rc_typ, strap, err, schematic)


def _typical_only():
    """The spec with every row's condition at typical (the RC netlist is information only)."""
    import copy
    from .spec import load_spec
    s = copy.deepcopy(load_spec())
    for r in s.rows:
        if r.bench:
            r.condition = "typical"
            r.extra = {k: v for k, v in r.extra.items() if k != "inform"}
    return s


def _fmt(v, nd=3) -> str:
    if v is None:
        return "n/a"
    if isinstance(v, float) and not math.isfinite(v):
        return "stuck"
    return f"{v:.{nd}g}"


def report(kit: Kit, p: PexResult, png: str | None = None) -> str:
    """reports/<kit>/<topology>/pex.md"""
    sch = {r.row.id: r for r in p.sch.rows}
    L = [f"# Post-extraction check: {p.topology} on {kit.name}", "",
         f"**Verdict: {'PASS' if p.ok else 'FAIL'}** on the extracted block ({p.corners} corner set, "
         f"{p.mc}-run Monte Carlo on the rows that ask for it). Extracted view = Magic, C only "
         f"(coupling kept); the schematic column is the sizing record's netlist through the same benches"
         + (f" ({p.sch_scope}; blank at the other corners)." if p.sch_scope != f"{p.corners} corners, {p.mc}-run Monte Carlo"
            else ".")
         , ""]
    a = p.built.areas
    L += [f"Block {a['block']:.1f} um^2 (shifter {a['shifter']:.1f}, driver {a['driver']:.1f})"
          + (f", utilisation {100 * p.built.extra['utilisation']:.0f} %" if "utilisation" in p.built.extra else "")
          + f". Extraction: {p.agreement.fingers} transistor fingers -> {p.agreement.extracted} devices, "
          f"matching the schematic's {p.agreement.schematic} in model, W, L and nets.", ""]
    L += ["## Every row, every corner", "",
          "| row | corner | schematic | extracted | delta | limit | brief | verdict |",
          "|---|---|---|---|---|---|---|---|"]
    for rr in p.ext.rows:
        r = rr.row
        s_rr = sch.get(r.id)
        brief = r.brief if isinstance(r.brief, (int, float)) else "(text)"
        for corner, v in rr.values.items():
            sv = s_rr.values.get(corner) if s_rr else None
            d = (v - sv) if (isinstance(v, float) and isinstance(sv, float) and math.isfinite(v)
                             and math.isfinite(sv)) else None
            L.append(f"| {r.id} | {corner} | {_fmt(sv)} | {_fmt(v)} | {_fmt(d, 2)} | {r.limit:g} {r.unit} "
                     f"| {brief} | {corner_verdict(r, v)} |")
        for corner, v in rr.info.items():
            sv = s_rr.info.get(corner) if s_rr else None
            L.append(f"| {r.id} (info, not held) | {corner} | {_fmt(sv)} | {_fmt(v)} | | | {brief} | info |")
        if rr.mc:
            m, sm = rr.mc, (s_rr.mc if s_rr else None) or {}
            L.append(f"| {r.id} MC {m['n']} runs | {m['corner']} | mean {_fmt(sm.get('mean'))} sigma "
                     f"{_fmt(sm.get('sigma'))} | mean {_fmt(m['mean'])} sigma {_fmt(m['sigma'])} worst "
                     f"{_fmt(m['worst'])} | | {r.limit:g} {r.unit} | {brief} | yield {100 * m['yield']:.0f} % "
                     f"{'PASS' if m['yield'] == 1.0 else 'FAIL'} |")
    for f in p.ext.failures:
        L.append(f"\nFAILED RUN (extracted): {f['error']} ({f['deck']})")
    L += ["", "## Parasitic capacitance per net (fF)", "",
          "Total per net: every coupling capacitor touching it plus its capacitance to ground. C-only is "
          "what the sign-off benches use; RC is Magic's resistance mode, which adds the coupling caps "
          "again to ground on nets with a resistor network, so its totals come out larger.", "",
          "| net | C only | RC mode | RC / C |", "|---|---|---|---|"]
    names = p.agreement.netmap
    rc_caps = p.rc.caps if p.rc else {}
    for net in sorted(p.c_only.caps, key=lambda n: (n not in PINS, names.get(n, n))):
        c = p.c_only.caps[net]
        rcv = rc_caps.get(net)
        label = names.get(net, net)
        if label != net:
            label = f"{label} ({net})"
        L.append(f"| {label} | {c * 1e15:.2f} | {_fmt(rcv * 1e15 if rcv else None, 4)} | "
                 f"{_fmt(rcv / c if rcv and c else None, 3)} |")
    if p.rc_typ is not None:
        rcf = {r.row.id: r.worst()[1] for r in p.rc_typ.rows}
        exf = {r.row.id: r.values.get("tt_27C_L1_H1") for r in p.ext.rows}
        L += ["", f"RC netlist at typical (information, {p.rc.resistors} resistors): tpd "
              f"{_fmt(rcf.get('tpd_typ'))} ns (C only {_fmt(exf.get('tpd_typ'))}), energy "
              f"{_fmt(rcf.get('energy'))} pJ (C only {_fmt(exf.get('energy'))})."]
    L += ["", "## Output strap", ""]
    if p.strap:
        s = p.strap
        L += [f"Drawn on {s['metal']}, {s['width']:.2f} um wide (hand analysis: {s['width_hand']:.2f} um), "
              f"{s['length']:.2f} um between its ends. Extracted by Magic: **{s['r_magic'] * 1e3:.1f} mOhm**; "
              f"predicted from the stackup XML (Rs {s['rs_xml'] * 1e3:.1f} mOhm/sq x {s['length'] / s['width']:.2f} sq): "
              f"{s['r_pred'] * 1e3:.1f} mOhm ({100 * (s['r_magic'] / s['r_pred'] - 1):+.0f} %)."]
    else:
        L += [f"Not measured: {p.strap_error}"]
    if png:
        L += ["", f"![schematic versus extracted]({png})"]
    L += ["", f"Re-run: `python -m zapshift pex --kit {kit.name} --topology {p.topology} --corners {p.corners}"
          f" --mc {p.mc}`", ""]
    return "\n".join(L)


@plotting
def plot(kit: Kit, p: PexResult, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(11, 3.6), gridspec_kw={"width_ratios": [1.3, 1]})
    for view, res, style in (("schematic", p.sch, "--"), ("extracted", p.ext, "-")):
        f = sorted(Path(res.outdir).glob("transient_*_waves.txt"))
        if f:
            w = np.loadtxt(f[0])
            if view == "schematic":
                ax.plot(w[:, 0] * 1e9, w[:, 1], color="0.6", label="IN")
            ax.plot(w[:, 0] * 1e9, w[:, 3], style, label=f"OUT, {view}")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{p.topology} on {kit.name}: typical, 50 MHz, 2 pF")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="right")
    sch = {r.row.id: r for r in p.sch.rows}
    ids, sv, ev = [], [], []
    for rr in p.ext.rows:
        r = rr.row
        if r.kind != "max" or not r.limit:
            continue
        _, v = rr.worst()
        _, s = sch[r.id].worst()
        if v is None or s is None or not (math.isfinite(v) and math.isfinite(s)):
            continue
        ids.append(r.id)
        sv.append(s / r.limit)
        ev.append(v / r.limit)
    y = np.arange(len(ids))
    bx.barh(y - 0.2, sv, 0.4, label=f"schematic ({p.sch_scope})", color="0.6")
    bx.barh(y + 0.2, ev, 0.4, label=f"extracted ({p.corners} corners)", color="C0")
    bx.axvline(1.0, color="C3", lw=1)
    bx.set_yticks(y, ids)
    bx.set_xlabel("worst corner / limit")
    bx.set_title("margin (left of the red line passes)")
    bx.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(out)
    return out


def pex_inputs(kit: Kit, p: PexResult, rec: dict) -> dict:
    """What pex.md checked: the sim inputs (record, kit, spec, templates), the GDS and the extraction."""
    from .sim import sim_inputs
    return {**sim_inputs(kit, rec), "gds": p.built.gds, "extracted": p.c_only.spice,
            "template:magic/pex.tcl.j2": ROOT / "templates" / "magic" / "pex.tcl.j2"}


def corner_verdict(row, value) -> str:
    """One corner's verdict in pex.md: PASS/FAIL against the limit where the row is held at this kit
    point, 'info' where the spec holds it elsewhere only ('hold_at', e.g. vstress at 3.3 V)."""
    if not row.held:
        return f"info (held at {', '.join(row.extra.get('hold_at') or [])} only)"
    return "PASS" if value is not None and row.passes(value) else "FAIL"


def write(kit: Kit, p: PexResult, rec: dict, rdir: Path | None = None) -> Path:
    """reports/<kit>/<topology>/pex.md + pex.png, stamped, replaced together."""
    from .report import stamp, write_report
    from . import reports_dir
    rdir = rdir or reports_dir() / kit.name / p.topology
    tmp_png = plot(kit, p, Path(p.ext.outdir).parent / "pex.png")
    st = stamp(pex_inputs(kit, p, rec), tools=["ngspice", "magic"],
               status="PASS" if p.ok else ("FAILED" if p.ext.failures else "FAIL"),
               scope=f"{p.corners} corners, {p.mc}-run Monte Carlo, extracted (C only)")
    return write_report(rdir / "pex.md", report(kit, p, "pex.png"), st,
                        extra_files={rdir / "pex.png": tmp_png.read_bytes()})


def cli(args) -> int:
    from . import sim
    corners = args.corners or "ci"
    mc = 40 if args.mc is None else args.mc
    bad = 0
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            rec = load_record(kit, t)
            p = run_block(kit, t, corners, mc, jobs=args.jobs, quiet=args.quiet, rec=rec)
            print(sim.table(p.ext))
            out = write(kit, p, rec)
            print(f"\n{k}/{t}: extracted block {'PASS' if p.ok else 'FAIL'}; wrote {out.relative_to(ROOT)}")
            bad += not p.ok
    return 1 if bad else 0
