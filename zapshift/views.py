"""Designer views of a block: what it takes to use it in a design.

    python -m zapshift views --kit K --topology T [--corners ci|full] [--mc N]

writes views/<kit>/ for that block and datasheet/<kit>.md:

- `<topology>.sym` / `<topology>.sch`: xschem symbol (pins IN OUT VDDL VDDH VSS) and schematic of the
  block drawn with the kit's own device symbols (kits/<kit>.yaml `views.xschem`), generated from the
  rendered block netlist; netlisted headless (`xschem -n -q -x -s`, see `xschem_netlist`) it gives
  the devices, models, sizes and nets of netlists/<kit>/<topology>.spice;
- `<topology>.lef`: abstract of the built layout (SIZE = the drawn boundary = the top cell's bounding
  box, pins = the pin-purpose shapes under the pin labels, OBS = the rest of the metal);
- `<topology>.v` + `tb_<topology>.v`: behavioural Verilog (OUT follows IN after the typical
  post-extraction rise/fall delay at the spec's load; X on OUT while a supply is off) and its
  Icarus Verilog testbench;
- `<topology>.lib` (typical) and `<topology>_<corner>.lib` (the two extreme CI corners): NLDM
  delay and output transition over input slew x output load, leakage per input state, IN pin
  capacitance, all from templates/benches/liberty.cir.j2 run on the extracted block;
- `views.json`: the manifest (topology, record, corners, the figures the views were made from).

Nothing here knows a kit or a size: devices, nets and pins come from the block netlist, geometry from
the GDS, kit differences from kits/<kit>.yaml.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, ZapError, build_dir
from .kit import Kit, load_kit
from .netlist import load_record, render, render_block

VIEWS = ROOT / "views"
# What each block pin is, for every view (the block netlist names the pins; this says their roles)
PIN_ROLE = {"IN": ("input", "signal"), "OUT": ("output", "signal"), "VDDL": ("inout", "power"),
            "VDDH": ("inout", "power"), "VSS": ("inout", "ground")}
# Liberty grid: input slews (ns, 10-90 %) and loads as multiples of the spec's load row
SLEWS = (0.1, 0.5, 1.5)
LOAD_FACTORS = (0.5, 1.0, 1.5)
VERILOG_SLEW = 0.1          # ns: the input edge the Verilog delays are read at (the transient bench's)


def vcfg(kit: Kit) -> dict:
    v = kit.data.get("views")
    if not isinstance(v, dict):
        raise ZapError(f"{kit.path}: missing section 'views' (xschem symbols, LEF layers)")
    for key in ("xschemrc", "xschem", "lef"):
        if key not in v:
            raise ZapError(f"{kit.path}: missing field 'views.{key}'")
    return v


def view_dir(kit_name: str) -> Path:
    return VIEWS / kit_name


# ============================================================================ netlists
@dataclass
class Inst:
    name: str
    pins: tuple            # d g s b
    model: str
    params: dict           # lower-case key -> value text


def subckt_pins(text: str) -> tuple[str, list[str]]:
    """Name and pin order of the (first) subckt of a netlist; xschem's '**.subckt' counts too."""
    for ln in _lines(text):
        f = ln.split()
        if f and f[0].lstrip("*").lower() == ".subckt":
            return f[1], [p for p in f[2:] if "=" not in p]
    raise ZapError("no .subckt line in the netlist")


def _lines(text: str) -> list[str]:
    """Logical lines: '+' continuations joined."""
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def instances(kit: Kit, text: str) -> dict[str, Inst]:
    """The kit transistors of a netlist (X lines whose model is a kit device)."""
    models = {kit.device(r)["model"] for r in kit["devices"]}
    out = {}
    for ln in _lines(text):
        f = ln.split()
        if len(f) < 6 or f[0][:1].upper() != "X" or f[5] not in models:
            continue
        kv = {k.lower(): v for k, v in (t.split("=", 1) for t in f[6:] if "=" in t)}
        out[f[0]] = Inst(f[0], tuple(f[1:5]), f[5], kv)
    return out


def compare_netlists(kit: Kit, ref_text: str, got_text: str) -> list[str]:
    """Differences of got against ref: subckt pins, then per device (by instance name) its nets,
    model, W, L, finger count and every other numeric parameter ref writes. Empty = the same."""
    from .pex import si
    probs = []
    (rn, rp), (gn, gp) = subckt_pins(ref_text), subckt_pins(got_text)
    if (rn, rp) != (gn, gp):
        probs.append(f"subckt: {rn} {rp} against {gn} {gp}")
    ref, got = instances(kit, ref_text), instances(kit, got_text)
    for n in sorted(set(ref) ^ set(got)):
        probs.append(f"{n}: only in {'the reference' if n in ref else 'the other netlist'}")
    for n in sorted(set(ref) & set(got)):
        a, b = ref[n], got[n]
        if a.pins != b.pins:
            probs.append(f"{n}: nets d g s b {a.pins} against {b.pins}")
        if a.model != b.model:
            probs.append(f"{n}: model {a.model} against {b.model}")
        for k, v in a.params.items():
            if k not in b.params:
                probs.append(f"{n}: {k} missing")
                continue
            try:
                x, y = si(v), si(b.params[k])
            except ValueError:
                if v != b.params[k]:
                    probs.append(f"{n}: {k}={v} against {b.params[k]}")
                continue
            if abs(x - y) > 1e-9 * max(abs(x), abs(y), 1e-30) + 1e-15:
                probs.append(f"{n}: {k}={v} against {b.params[k]}")
    return probs


def _role_of(kit: Kit, model: str) -> str:
    for role, d in kit["devices"].items():
        if d["model"] == model:
            return role
    raise ZapError(f"{kit.path}: no device role has model '{model}'")


# ============================================================================ xschem
def _xschem_dir(kit: Kit) -> Path:
    rc = kit.pdk / vcfg(kit)["xschemrc"]
    if not rc.is_file():
        raise ZapError(f"{kit.path}: views.xschemrc points at {rc}, which does not exist")
    return rc.parent


def _sym_pins(path: Path) -> dict[str, tuple[float, float]]:
    """Pin name -> centre of its pin box (layer 5 'B' lines of an xschem symbol)."""
    pins = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\w+)", ln)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins[m.group(5).upper()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _g(v: float) -> str:
    return f"{v:g}"


def write_symbol(kit: Kit, block_text: str, out: Path) -> Path:
    """xschem symbol of the block: its pins in the netlist's order (the subckt's pin order)."""
    name, pins = subckt_pins(block_text)
    left = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "input"]
    right = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "output"]
    top = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "power"]
    bot = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "ground"]
    other = [p for p in pins if p not in left + right + top + bot]
    left += other
    hw = max(120, 40 * max(len(top), len(bot)) + 40)
    hh = max(60, 20 * max(len(left), len(right)) + 20)
    L = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         "V {}", "S {}", "E {}",
         f"B 4 {-hw} {-hh} {hw} {hh} {{}}"]
    geo = {}
    for side, names in (("l", left), ("r", right), ("t", top), ("b", bot)):
        n = len(names)
        for i, p in enumerate(names):
            off = (i - (n - 1) / 2) * 40
            if side == "l":
                geo[p] = (-hw - 20, off, -hw, off, f"T {{{p}}} {-hw + 5} {off - 6} 0 0 0.2 0.2 {{}}")
            elif side == "r":
                geo[p] = (hw + 20, off, hw, off, f"T {{{p}}} {hw - 5} {off - 6} 0 1 0.2 0.2 {{}}")
            elif side == "t":
                geo[p] = (off, -hh - 20, off, -hh, f"T {{{p}}} {off - 12} {-hh + 5} 0 0 0.2 0.2 {{}}")
            else:
                geo[p] = (off, hh + 20, off, hh, f"T {{{p}}} {off - 10} {hh - 20} 0 0 0.2 0.2 {{}}")
    for p in pins:                   # pin boxes in the subckt's order: that is @pinlist's order
        x, y, _, _, _ = geo[p]
        d = {"input": "in", "output": "out"}.get(PIN_ROLE.get(p, ("inout",))[0], "inout")
        L.append(f"B 5 {_g(x - 2.5)} {_g(y - 2.5)} {_g(x + 2.5)} {_g(y + 2.5)} {{name={p} dir={d}}}")
    for p in pins:
        x, y, x2, y2, txt = geo[p]
        L.append(f"L 4 {_g(x)} {_g(y)} {_g(x2)} {_g(y2)} {{}}")
        L.append(txt)
    L.append(f"T {{@symname}} {-hw + 10} {-16} 0 0 0.3 0.3 {{}}")
    L.append(f"T {{@name}} {hw - 10} {-hh - 30} 0 1 0.2 0.2 {{}}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def _columns(kit: Kit, insts: list[Inst]) -> list[list[Inst | None]]:
    """Schematic columns [pmos-row, nmos-row], in netlist order: an NMOS shares a column with the
    PMOS that has its gate and drain (an inverter); other devices fill their own row left to right."""
    def kind(i):
        return "p" if "pmos" in _role_of(kit, i.model) else "n"
    used, cols = set(), []
    nxt = {"p": 0, "n": 0}

    def put(col, row, inst):
        while len(cols) <= col:
            cols.append([None, None])
        cols[col][0 if row == "p" else 1] = inst

    for i in insts:
        if i.name in used:
            continue
        used.add(i.name)
        mate = next((j for j in insts if j.name not in used and kind(j) != kind(i)
                     and j.pins[1] == i.pins[1] and j.pins[0] == i.pins[0]), None)
        if mate:
            used.add(mate.name)
            c = max(nxt.values())
            put(c, kind(i), i)
            put(c, kind(mate), mate)
            nxt = {"p": c + 1, "n": c + 1}
        else:
            put(nxt[kind(i)], kind(i), i)
            nxt[kind(i)] += 1
    return cols


def _fill_value(expr: str, params: dict, unit_to_um) -> str:
    """A 'fill' attribute: a number, or an expression of w, l, nf (um) evaluated per device."""
    try:
        return _g(float(expr))
    except ValueError:
        pass
    env = {k: unit_to_um(params[k]) for k in ("w", "l") if k in params}
    fk = next((k for k in ("nf", "ng") if k in params), None)
    env["nf"] = float(params[fk]) if fk else 1.0
    try:
        return f"{eval(expr, {'__builtins__': {}}, env):.6g}"   # noqa: S307 - kit data, names w/l/nf only
    except Exception as e:
        raise ZapError(f"views.xschem.fill: cannot evaluate '{expr}' ({e})") from None


def write_schematic(kit: Kit, block_text: str, out: Path) -> Path:
    """xschem schematic of the block with the kit's device symbols, one instance per netlist device,
    nets by label (the netlist's own net names), block pins as ipin/opin/iopin in subckt order."""
    from .pex import si
    cfg = vcfg(kit)["xschem"]
    xdir = _xschem_dir(kit)
    name, pins = subckt_pins(block_text)
    insts = list(instances(kit, block_text).values())
    if not insts:
        raise ZapError(f"views: the block netlist of {name} has no kit devices")
    to_um = (lambda v: si(v) * 1e6) if kit["spice"]["unit"] == "u" else (lambda v: si(v))
    L = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    wires, comps = [], []
    # block pins, in the subckt's order (xschem orders the subckt's ports as the pins appear)
    for k, p in enumerate(pins):
        role = PIN_ROLE.get(p, ("inout",))[0]
        sym = {"input": "ipin.sym", "output": "opin.sym"}.get(role, "iopin.sym")
        comps.append(f"C {{{sym}}} -200 {k * 40 - 200} 0 0 {{name=p{k + 1} lab={p}}}")
    col_w, y_p, y_n = 300, -200, 80
    sym_pins = {}
    for c, (pm, nm) in enumerate(_columns(kit, insts)):
        x = 100 + c * col_w
        for inst, y in ((pm, y_p), (nm, y_n)):
            if inst is None:
                continue
            role = _role_of(kit, inst.model)
            sym = cfg["symbols"][role]
            if role not in sym_pins:
                sp = xdir / sym
                if not sp.is_file():
                    raise ZapError(f"{kit.path}: views.xschem.symbols.{role} = {sym}: no {sp}")
                sym_pins[role] = _sym_pins(sp)
            sp_ = sym_pins[role]
            if not {"D", "G", "S", "B"} <= set(sp_):
                raise ZapError(f"{xdir / sym}: symbol pins {sorted(sp_)}, expected D G S B")
            attrs = [f"name={inst.name[1:]}"]
            for key, attr in cfg["params"].items():
                if key in inst.params:
                    attrs.append(f"{attr}={inst.params[key]}")
            for attr, expr in (cfg.get("fill") or {}).items():
                attrs.append(f"{attr}={_fill_value(str(expr), inst.params, to_um)}")
            model = inst.model
            pre = cfg.get("model_prefix") or ""
            if pre and not model.startswith(pre):
                raise ZapError(f"{kit.path}: views.xschem.model_prefix '{pre}' is not a prefix of {model}")
            attrs += [f"{cfg['model_attr']}={model[len(pre):]}", "spiceprefix=X"]
            comps.append(f"C {{{sym}}} {x} {y} 0 0 {{{' '.join(attrs)}}}")
            # a short wire from every terminal, ending in a label with the terminal's net
            d, g, s, b = inst.pins
            for pin, net in (("G", g), ("D", d), ("S", s), ("B", b)):
                px, py = sp_[pin]
                # away from the symbol's centre: up/down from the channel ends, left from the gate,
                # right (past the size texts) from the bulk
                if abs(py) > 1e-9:
                    dx, dy, flip = 0, (-30 if py < 0 else 30), 1
                elif px < 0:
                    dx, dy, flip = -40, 0, 0
                else:
                    dx, dy, flip = 70, 0, 1
                x0, y0 = x + px, y + py
                x1, y1 = x0 + dx, y0 + dy
                wires.append(f"N {_g(x0)} {_g(y0)} {_g(x1)} {_g(y1)} {{lab={net}}}")
                rot = 0 if dy == 0 else (3 if dy < 0 else 1)
                comps.append(f"C {{lab_pin.sym}} {_g(x1)} {_g(y1)} {rot} {flip} {{name=l_{inst.name}_{pin} lab={net}}}")
    L.append(f"T {{{name}: generated by zapshift views from the block netlist (kit {kit.name})}} "
             f"-200 -420 0 0 0.4 0.4 {{}}")
    L += wires + comps
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def _xschem_env(kit: Kit) -> dict:
    """The kit's environment without DISPLAY: -x runs need no X server, and must not try one."""
    e = kit.env()
    e.pop("DISPLAY", None)
    return e


def xschem_netlist(kit: Kit, sch: Path, outdir: Path) -> Path:
    """Netlist a schematic headless: `xschem -n -q -x -s --rcfile <kit xschemrc> --tcl 'set
    top_is_subckt 1' -o <dir> -N <file> <sch>` (-x: no X server; top_is_subckt: a real .subckt)."""
    if shutil.which("xschem") is None:
        raise ZapError("xschem is not on PATH (needed for the schematic view)")
    rc = kit.pdk / vcfg(kit)["xschemrc"]
    outdir.mkdir(parents=True, exist_ok=True)
    net = outdir / f"{sch.stem}.spice"
    net.unlink(missing_ok=True)
    cmd = ["xschem", "-n", "-q", "-x", "-s", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
           "-o", str(outdir), "-N", net.name, str(sch.resolve())]
    p = subprocess.run(cmd, cwd=outdir, env=_xschem_env(kit), capture_output=True, text=True,
                       timeout=120, stdin=subprocess.DEVNULL)
    if not net.exists():
        raise ZapError(f"xschem wrote no netlist for {sch} (exit {p.returncode}):\n{(p.stdout + p.stderr)[-1500:]}")
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if "not found" in ln.lower() or "error" in ln.lower()]
    if bad:
        raise ZapError(f"xschem netlisting {sch}: {bad[0]}")
    return net


def _sch_extent(sch: Path) -> tuple[float, float]:
    xs, ys = [], []
    for ln in sch.read_text().splitlines():
        f = ln.split()
        if f[:1] == ["N"]:
            xs += [float(f[1]), float(f[3])]
            ys += [float(f[2]), float(f[4])]
        elif f[:1] in (["C"], ["T"]) and "}" in ln:
            g = ln[ln.index("}") + 1:].split()
            xs.append(float(g[0]))
            ys.append(float(g[1]))
    return (max(xs) - min(xs) + 200, max(ys) - min(ys) + 200) if xs else (1000.0, 600.0)


def xschem_image(kit: Kit, sch: Path, out: Path, width: int = 1800) -> Path:
    """Picture of a schematic, headless. PNG: xschem on a virtual X server (`xvfb-run -a xschem -q
    --rcfile <kit xschemrc> --command 'xschem zoom_full; xschem print png <out> W H; exit' <sch>`;
    xschem draws PNGs through X). Without xvfb-run (and no DISPLAY): SVG, which xschem writes with -x
    (no X at all: `xschem -q -x --svg --plotfile <out>`). The returned suffix says which."""
    rc = kit.pdk / vcfg(kit)["xschemrc"]
    out.parent.mkdir(parents=True, exist_ok=True)
    tcl = "set dark_colorscheme 0"
    if shutil.which("xvfb-run") or os.environ.get("DISPLAY"):
        out = out.with_suffix(".png")
        ex, ey = _sch_extent(sch)
        h = int(min(max(width * ey / ex, 300), 1400))
        cmd = ["xschem", "-q", "--rcfile", str(rc), "--tcl", tcl, "--command",
               f"xschem zoom_full; xschem print png {{{out.resolve()}}} {width} {h}; exit", str(sch.resolve())]
        if not os.environ.get("DISPLAY"):
            cmd = ["xvfb-run", "-a", "-s", f"-screen 0 {width + 200}x{h + 200}x24"] + cmd
        env = kit.env()
    else:
        out = out.with_suffix(".svg")
        cmd = ["xschem", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl, "--svg", "--plotfile",
               str(out.resolve()), str(sch.resolve())]
        env = _xschem_env(kit)
    out.unlink(missing_ok=True)
    p = subprocess.run(cmd, cwd=out.parent, env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    if not out.exists():
        raise ZapError(f"xschem drew no picture of {sch} (exit {p.returncode}):\n{(p.stdout + p.stderr)[-1500:]}")
    return out


# ============================================================================ LEF
@dataclass
class Abstract:
    cell: str
    bbox: tuple                      # um (x0, y0, x1, y1): the drawn boundary
    pins: dict                       # pin -> [(lef layer, [polygon points um])]
    obs: dict                        # lef layer -> [polygon points um]


def _poly_pts(poly, dbu) -> list[tuple[float, float]]:
    pts = poly.each_point_hull() if hasattr(poly, "each_point_hull") else poly.each_point()   # Polygon | SimplePolygon
    return [(round(p.x * dbu, 6), round(p.y * dbu, 6)) for p in pts]


def _simple_polys(region):
    """Polygons without holes (LEF has none): holes are cut by decomposing into trapezoids."""
    for poly in region.merged().each():
        if poly.holes():
            yield from poly.decompose_trapezoids()
        else:
            yield poly


def abstract(kit: Kit, gds: Path, cell: str, pins: list[str]) -> Abstract:
    """Boundary, pins and obstructions of a built block, read from its GDS: the drawn boundary is the
    top cell's bounding box (what Built.areas['block'] measures); a pin is the pin-purpose shape(s)
    under a label with the pin's name (labels and shapes anywhere in the hierarchy); OBS is every
    other shape of the LEF layers' drawing purpose."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ZapError(f"{gds}: no cell '{cell}'")
    dbu = ly.dbu
    bb = top.dbbox()
    layers = vcfg(kit)["lef"]["layers"]
    found: dict[str, list] = {p: [] for p in pins}
    obs: dict[str, list] = {}

    def reg(spec):
        li = ly.find_layer(*spec)
        return kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()

    for lay in layers:
        pin_reg = reg(lay["pin"]).merged()
        taken = kdb.Region()
        li = ly.find_layer(*lay["label"])
        if li is not None:
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text.string in found:
                    pt = (it.trans() * s.text.trans).disp
                    probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                    hit = pin_reg.interacting(probe)
                    if hit.is_empty():
                        raise ZapError(f"{gds}: label '{s.text.string}' on {lay['label']} has no "
                                       f"{lay['pin']} pin shape under it")
                    for poly in _simple_polys(hit):
                        found[s.text.string].append((lay["lef"], _poly_pts(poly, dbu)))
                    taken += hit
                it.next()
        rest = reg(lay["drawing"]) - taken
        if not rest.is_empty():
            obs[lay["lef"]] = [_poly_pts(p, dbu) for p in _simple_polys(rest)]
    missing = [p for p, v in found.items() if not v]
    if missing:
        raise ZapError(f"{gds}: no pin label/shape for {missing} on the layers of {kit.path} views.lef.layers")
    for p in found:                 # one pin labelled twice on one shape: keep each shape once
        seen, uniq = set(), []
        for lay, pts in found[p]:
            k = (lay, tuple(pts))
            if k not in seen:
                seen.add(k)
                uniq.append((lay, pts))
        found[p] = uniq
    return Abstract(cell, (bb.left, bb.bottom, bb.right, bb.top), found, obs)


def _geom(pts) -> str:
    xs, ys = {x for x, _ in pts}, {y for _, y in pts}
    if len(pts) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {min(xs):.3f} {min(ys):.3f} {max(xs):.3f} {max(ys):.3f} ;"
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in pts) + " ;"


def write_lef(kit: Kit, ab: Abstract, pins: list[str], out: Path, note: str = "") -> Path:
    """LEF 5.8 macro: shapes in the GDS's coordinates, ORIGIN moving the boundary's corner to 0 0."""
    x0, y0, x1, y1 = ab.bbox
    L = ["# " + (note or f"Abstract of {ab.cell}, written by zapshift views from the built GDS"),
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {ab.cell}", "  CLASS BLOCK ;", f"  FOREIGN {ab.cell} ;",
         f"  ORIGIN {-x0:.3f} {-y0:.3f} ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;", "  SYMMETRY X Y ;"]
    for p in pins:
        direction, use = PIN_ROLE.get(p, ("inout", "signal"))
        L += [f"  PIN {p}", f"    DIRECTION {direction.upper()} ;", f"    USE {use.upper()} ;"]
        if use != "signal":
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        last = None
        for lay, pts in ab.pins[p]:
            if lay != last:
                L.append(f"      LAYER {lay} ;")
                last = lay
            L.append(f"        {_geom(pts)}")
        L += ["    END", f"  END {p}"]
    L.append("  OBS")
    for lay, polys in ab.obs.items():
        L.append(f"    LAYER {lay} ;")
        L += [f"      {_geom(pts)}" for pts in polys]
    L += ["  END", f"END {ab.cell}", "", "END LIBRARY", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def read_lef(path: Path) -> dict:
    """The parts of a LEF macro the tests hold against the GDS: size, origin, pins and their shapes."""
    text = path.read_text()
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    o = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = pm.group(2)
        shapes, lay = [], None
        for ln in body.splitlines():
            f = ln.split()
            if f[:1] == ["LAYER"]:
                lay = f[1]
            elif f[:1] in (["RECT"], ["POLYGON"]):
                shapes.append((lay, f[0], tuple(float(v) for v in f[1:-1])))
        d = re.search(r"DIRECTION\s+(\S+)", body)
        u = re.search(r"USE\s+(\S+)", body)
        pins[pm.group(1)] = {"direction": d and d.group(1), "use": u and u.group(1), "shapes": shapes}
    return {"size": (float(m.group(1)), float(m.group(2))) if m else None,
            "origin": (float(o.group(1)), float(o.group(2))) if o else None, "pins": pins,
            "obs": "\n  OBS\n" in text}


# ============================================================================ Liberty
@dataclass
class LibCorner:
    label: str                       # typical | slow | fast
    corner: object                   # spec.Corner


def liberty_corners(spec) -> list[LibCorner]:
    """Typical and the two extreme CI corners: the slow one (slow-slow process, hottest, lowest
    supply among the CI points) and the fast one (fast-fast, coldest, highest supply)."""
    from .spec import Corner
    typ = spec.corners("typical")[0]

    def corner(c):
        v = c["supply"]
        return Corner(c["process"], float(c["temperature"]), v, *spec.supply[v])
    pts = [corner(c) for c in spec.ci]
    slow = max(pts, key=lambda c: (c.process == "ss", c.temp, -c.vddh_f, -c.vddl_f))
    fast = max(pts, key=lambda c: (c.process == "ff", -c.temp, c.vddh_f, c.vddl_f))
    if slow.process != "ss" or fast.process != "ff":
        raise ZapError(f"{spec.path}: the CI corner set has no ss and ff points for the Liberty corners")
    return [LibCorner("typical", typ), LibCorner("slow", slow), LibCorner("fast", fast)]


@dataclass
class Char:
    """Characterisation of the block at one corner (units: ns, pF, nW)."""
    corner: object
    vddl: float
    vddh: float
    slews: list
    loads: list
    tables: dict                    # cell_rise, cell_fall, rise_transition, fall_transition: [slew][load]
    cin_rise: float
    cin_fall: float
    leakage: dict = field(default_factory=dict)   # 'lo' / 'hi' -> nW
    seconds: float = 0.0


def _point(key: str, slew: float, load: float) -> dict:
    ramp = slew / 0.8                       # PULSE 0-100 % ramp for a 10-90 % slew (ns)
    half = 12.0 + 2 * ramp
    per = 2 * half
    td = 5.0
    t_rise = td + per
    t_fall = t_rise + half
    return {"key": key, "slew": slew, "load": load, "ramp": ramp, "td": td, "pw": half - ramp, "per": per,
            "stop": td + 2 * per, "step": 0.01, "t_rise": t_rise,
            "t_rise_end": t_rise + ramp + 0.7 * half, "t_fall": t_fall, "t_fall_end": t_fall + ramp + 0.7 * half}


def characterise(kit: Kit, topology: str, block: Path, corners: list, slews, loads, outdir: Path,
                 leakage: bool = True, jobs: int | None = None, quiet: bool = True) -> list[Char]:
    """NLDM tables over slews (ns) x loads (pF) at each corner, from templates/benches/liberty.cir.j2
    run on the netlist in `block`: one deck per (corner, slew), the loads in turn inside it, all
    decks in one parallel run. Leakage rides on each corner's first deck."""
    from .ngspice import prepare_dir, run
    d = prepare_dir(kit, outdir)
    decks, plan = [], []
    for corner in corners:
        vddl, vddh = kit.vddl * corner.vddl_f, kit.vddh * corner.vddh_f
        for i, s in enumerate(slews):
            pts = [_point(f"s{i}l{j}", s, c) for j, c in enumerate(loads)]
            name = f"liberty_{corner.name}_s{i}".replace(".", "p").replace("-", "m")
            deck = d / f"{name}.cir"
            render(kit, "benches/liberty.cir.j2", deck, topology=topology, block=block, cload=f"{loads[0]:g}p",
                   corner=corner, vddl=vddl, vddh=vddh, points=pts, leakage=leakage and i == 0, name=name)
            decks.append(deck)
            plan.append((corner, i, [p["key"] for p in pts]))
    t0 = time.monotonic()
    res = run(kit, decks, jobs=jobs, label=f"liberty {kit.name}/{topology}", quiet=quiet)
    secs = time.monotonic() - t0
    figs = ("dr", "df", "tr", "tf", "qr", "qf")
    out = []
    for corner in corners:
        vddl, vddh = kit.vddl * corner.vddl_f, kit.vddh * corner.vddh_f
        tables = {k: [[None] * len(loads) for _ in slews]
                  for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        qs, leak = [], {}
        for r, (c, i, ks) in zip(res, plan):
            if c is not corner:
                continue
            lk = leakage and i == 0
            need = [f"{f}_{k}" for k in ks for f in figs] + (["p_hi", "p_lo", "v_hi", "v_lo"] if lk else [])
            miss = [k for k in need if k not in r.values]
            if not r.ok or miss:
                raise ZapError(f"liberty bench failed: {r.error or 'not measured: ' + ', '.join(miss[:4])}\n"
                               f"  deck: {r.deck}\n  log:  {r.log}")
            v = r.values
            for j, k in enumerate(ks):
                tables["cell_rise"][i][j] = v[f"dr_{k}"] * 1e9
                tables["cell_fall"][i][j] = v[f"df_{k}"] * 1e9
                tables["rise_transition"][i][j] = v[f"tr_{k}"] * 1e9
                tables["fall_transition"][i][j] = v[f"tf_{k}"] * 1e9
                qs.append((abs(v[f"qr_{k}"]), abs(v[f"qf_{k}"])))
            if lk:
                if v["v_hi"] < 0.9 * vddh or v["v_lo"] > 0.1 * vddh:
                    raise ZapError(f"liberty bench: OUT not at its level in the leakage states "
                                   f"({v['v_hi']:.3g} / {v['v_lo']:.3g} V); deck {r.deck}")
                leak = {"hi": v["p_hi"] * 1e9, "lo": v["p_lo"] * 1e9}
        cr = sum(q[0] for q in qs) / len(qs) / vddl * 1e12
        cf = sum(q[1] for q in qs) / len(qs) / vddl * 1e12
        out.append(Char(corner, vddl, vddh, list(slews), list(loads), tables, cr, cf, leak, secs))
    return out


def _fmt_row(vals) -> str:
    return ", ".join(f"{v:.4f}" for v in vals)


def write_liberty(kit: Kit, topology: str, pins: list[str], ch: Char, area: float, out: Path,
                  libname: str, note: str = "") -> Path:
    c = ch.corner
    tmpl = f"zap_{len(ch.slews)}x{len(ch.loads)}"
    idx1, idx2 = _fmt_row(ch.slews), _fmt_row(ch.loads)
    leak = ch.leakage
    L = [f"/* {note or f'{topology} on {kit.name}: Liberty view at {c.name}, written by zapshift views'} */",
         f"library ({libname}) {{",
         f'  comment : "zapshift {topology} on {kit.name}; post-extraction (Magic, C only) NLDM from '
         f'templates/benches/liberty.cir.j2 at {c.name}" ;',
         "  delay_model : table_lookup ;", '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;',
         '  current_unit : "1uA" ;', '  leakage_power_unit : "1nW" ;', "  capacitive_load_unit (1, pf) ;",
         '  pulling_resistance_unit : "1kohm" ;',
         "  nom_process : 1 ;", f"  nom_temperature : {c.temp:g} ;", f"  nom_voltage : {ch.vddh:g} ;",
         f"  operating_conditions ({c.name}) {{", "    process : 1 ;", f"    temperature : {c.temp:g} ;",
         f"    voltage : {ch.vddh:g} ;", "  }", f"  default_operating_conditions : {c.name} ;",
         f"  voltage_map (VDDL, {ch.vddl:g}) ;" if "VDDL" in pins else "",
         f"  voltage_map (VDDH, {ch.vddh:g}) ;" if "VDDH" in pins else "",
         "  voltage_map (VSS, 0) ;" if "VSS" in pins else "",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
         "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
         "  slew_derate_from_library : 1 ;",
         f"  lu_table_template ({tmpl}) {{", "    variable_1 : input_net_transition ;",
         "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{idx1}") ;', f'    index_2 ("{idx2}") ;',
         "  }", f"  cell ({topology}) {{", f"    area : {area:.3f} ;", "    is_level_shifter : true ;",
         "    level_shifter_type : LH ;", "    dont_use : false ;"]
    for p in pins:
        role = PIN_ROLE.get(p, ("inout", "signal"))[1]
        if role != "signal":
            L += [f"    pg_pin ({p}) {{", f"      voltage_name : {p} ;",
                  f"      pg_type : {'primary_power' if role == 'power' else 'primary_ground'} ;", "    }"]
    L += [f"    cell_leakage_power : {(leak['lo'] + leak['hi']) / 2:.4f} ;",
          "    leakage_power () {", '      when : "!IN" ;', f"      value : {leak['lo']:.4f} ;", "    }",
          "    leakage_power () {", '      when : "IN" ;', f"      value : {leak['hi']:.4f} ;", "    }"]
    for p in pins:
        direction, role = PIN_ROLE.get(p, ("inout", "signal"))
        if role != "signal":
            continue
        if direction == "input":
            L += [f"    pin ({p}) {{", "      direction : input ;",
                  f"      capacitance : {(ch.cin_rise + ch.cin_fall) / 2:.5f} ;",
                  f"      rise_capacitance : {ch.cin_rise:.5f} ;", f"      fall_capacitance : {ch.cin_fall:.5f} ;",
                  "      related_power_pin : VDDL ;", "      related_ground_pin : VSS ;",
                  "      level_shifter_data_pin : true ;", "      input_signal_level : VDDL ;", "    }"]
        else:
            L += [f"    pin ({p}) {{", "      direction : output ;", '      function : "IN" ;',
                  f"      max_capacitance : {max(ch.loads):g} ;",
                  "      related_power_pin : VDDH ;", "      related_ground_pin : VSS ;",
                  "      power_down_function : \"!VDDL + !VDDH + VSS\" ;",
                  "      timing () {", '        related_pin : "IN" ;', "        timing_sense : positive_unate ;",
                  "        timing_type : combinational ;"]
            for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                rows = ", \\\n            ".join(f'"{_fmt_row(r)}"' for r in ch.tables[t])
                L += [f"        {t} ({tmpl}) {{", f"          values ({rows}) ;", "        }"]
            L += ["      }", "    }"]
    L += ["  }", "}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(ln for ln in L if ln != "") + "\n")
    return out


def read_liberty(path: Path) -> dict:
    """Index vectors, tables, leakage per state, pin capacitance and pin names of a Liberty file
    written by write_liberty (a reader for exactly these constructs, not a general parser)."""
    text = path.read_text()
    nums = lambda s: [float(x) for x in s.replace("\\\n", " ").replace('"', " ").replace(",", " ").split()]  # noqa: E731
    t = re.search(r"lu_table_template\s*\(\S+\)\s*\{(.*?)\}", text, re.S).group(1)
    out = {"index_1": nums(re.search(r'index_1\s*\("([^"]*)"\)', t).group(1)),
           "index_2": nums(re.search(r'index_2\s*\("([^"]*)"\)', t).group(1)), "tables": {}}
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        m = re.search(rf"{k}\s*\(\S+\)\s*\{{\s*values\s*\((.*?)\)\s*;", text, re.S)
        rows = re.findall(r'"([^"]*)"', m.group(1))
        out["tables"][k] = [nums(r) for r in rows]
    out["leakage"] = {("hi" if w == "IN" else "lo"): float(v) for w, v in
                      re.findall(r'when\s*:\s*"(!?IN)"\s*;\s*value\s*:\s*(\S+)\s*;', text)}
    out["pins"] = re.findall(r"^\s*pin\s*\((\w+)\)", text, re.M)
    out["pg_pins"] = re.findall(r"^\s*pg_pin\s*\((\w+)\)", text, re.M)
    m = re.search(r"pin\s*\(IN\)\s*\{[^}]*?capacitance\s*:\s*(\S+)\s*;", text, re.S)
    out["cin"] = float(m.group(1)) if m else None
    return out


def bilinear(xs, ys, table, x, y) -> float:
    """Table lookup the way an STA tool does inside the grid: bilinear between the four neighbours."""
    import bisect
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * table[i][j] + tx * (1 - ty) * table[i + 1][j]
            + (1 - tx) * ty * table[i][j + 1] + tx * ty * table[i + 1][j + 1])


# ============================================================================ Verilog
def write_verilog(topology: str, pins: list[str], tplh: float, tphl: float, out: Path, note: str = "") -> Path:
    """Behavioural model: OUT follows IN after TPLH (rising) / TPHL (falling), ns; OUT is X while a
    supply is off (a power pin not at its on level: 1 for power, 0 for ground) and for IN not 0/1."""
    power = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "power"]
    ground = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "ground"]
    ins = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "input"]
    outs = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise ZapError(f"views: the Verilog model wants one input and one output pin, got {pins}")
    i, o = ins[0], outs[0]
    ok = " && ".join([f"({p} === 1'b1)" for p in power] + [f"({p} === 1'b0)" for p in ground]) or "1'b1"
    L = [f"// {note or f'{topology}: behavioural model written by zapshift views'}",
         "// Supplies are inout ports: drive them 1 (power on) / 0 (ground) from the testbench; any other",
         "// value (0, x, z on a power pin) means that supply is off and OUT is x.",
         "`timescale 1ns/1ps",
         f"module {topology} ({', '.join(pins)});",
         f"  input {i};", f"  output {o};"] + [f"  inout {p};" for p in power + ground] + [
         f"  parameter real TPLH = {tplh:.4f};   // ns, IN rise -> OUT rise (typical, post-extraction)",
         f"  parameter real TPHL = {tphl:.4f};   // ns, IN fall -> OUT fall",
         f"  wire supplies_on = {ok};",
         f"  wire in_level = ({i} === 1'b1) ? 1'b1 : ({i} === 1'b0) ? 1'b0 : 1'bx;",
         "  wire out_delayed;",
         "  assign #(TPLH, TPHL) out_delayed = in_level;",
         f"  assign {o} = supplies_on ? out_delayed : 1'bx;",
         "endmodule", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def write_verilog_tb(topology: str, pins: list[str], out: Path) -> Path:
    """Testbench: both edges just before and after their delays, each supply switched off and on,
    an unknown input. Prints 'TB PASS' or 'TB FAIL <n>' and one line per failed check."""
    power = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "power"]
    ground = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "ground"]
    i = next(p for p in pins if PIN_ROLE.get(p, ("",))[0] == "input")
    o = next(p for p in pins if PIN_ROLE.get(p, ("",))[0] == "output")
    conn = {p: (f"r_{p}" if p == i else p) for p in pins}
    regs = [f"  reg r_{p} = 1'b1;" for p in power] + [f"  reg r_{p} = 1'b0;" for p in ground]
    L = ["`timescale 1ns/1ps", f"module tb_{topology};", f"  reg r_{i} = 1'b0;"] + regs + [
        f"  wire {p} = r_{p};" for p in power + ground] + [
        f"  wire {o};", "  integer errors = 0;",
        f"  {topology} dut ({', '.join(f'.{p}({conn[p]})' for p in pins)});",
        "  task check(input exp, input [8*48:1] what);",
        "    begin",
        f"      if ({o} !== exp) begin",
        f'        $display("FAIL %0s: {o}=%b, expected %b at %0t", what, {o}, exp, $realtime);',
        "        errors = errors + 1;", "      end",
        "    end", "  endtask", "  initial begin",
        "    #(20 * (dut.TPLH + dut.TPHL));",
        '    check(1\'b0, "settled low");',
        f"    r_{i} = 1'b1;", '    #(0.9 * dut.TPLH) check(1\'b0, "before the rise delay");',
        '    #(0.2 * dut.TPLH) check(1\'b1, "after the rise delay");',
        "    #(5 * dut.TPLH);",
        f"    r_{i} = 1'b0;", '    #(0.9 * dut.TPHL) check(1\'b1, "before the fall delay");',
        '    #(0.2 * dut.TPHL) check(1\'b0, "after the fall delay");',
        "    #(5 * dut.TPHL);"]
    for p in power + ground:
        off, on = ("1'b0", "1'b1") if p in power else ("1'b1", "1'b0")
        L += [f"    r_{p} = {off};", f'    #1 check(1\'bx, "{p} off");',
              f"    r_{p} = 1'bz;", f'    #1 check(1\'bx, "{p} floating");',
              f"    r_{p} = {on};", f'    #1 check(1\'b0, "{p} back on");']
    L += [f"    r_{i} = 1'bx;", "    #(2 * (dut.TPLH + dut.TPHL)) check(1'bx, \"IN unknown\");",
          f"    r_{i} = 1'b1;", "    #(2 * (dut.TPLH + dut.TPHL)) check(1'b1, \"IN high again\");",
          '    if (errors == 0) $display("TB PASS");',
          '    else $display("TB FAIL %0d", errors);',
          "    $finish;", "  end", "endmodule", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def run_verilog_tb(model: Path, tb: Path, workdir: Path) -> tuple[bool, str]:
    """Compile and run with Icarus Verilog; (passed, output)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ZapError(f"{tool} is not on PATH (Icarus Verilog; .ci/run installs it)")
    workdir.mkdir(parents=True, exist_ok=True)
    exe = workdir / f"{tb.stem}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(exe), str(model), str(tb)],
                       capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        return False, p.stdout + p.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60, cwd=workdir)
    out = p.stdout + p.stderr + r.stdout + r.stderr
    return (r.returncode == 0 and "TB PASS" in r.stdout and "FAIL" not in r.stdout), out


# ============================================================================ all views of a block
@dataclass
class Views:
    kit: str
    topology: str
    dir: Path
    files: dict                          # kind -> Path
    chars: list                          # [LibCorner label, Char]
    abstract: Abstract
    tplh: float
    tphl: float
    manifest: dict


def record_hash(kit: Kit, rec: dict) -> str:
    return hashlib.sha256(json.dumps(rec, sort_keys=True).encode()).hexdigest()[:16]


def make_views(kit: Kit, topology: str, built, extracted_text: str, rec: dict | None = None,
               outdir: Path | None = None, workdir: Path | None = None, jobs: int | None = 3,
               quiet: bool = True, spec=None, corners: list | None = None) -> Views:
    """Every view of one block: from its record (schematic side), its built layout (LEF) and its
    extracted netlist (Verilog delays, Liberty). `corners` narrows the Liberty corners by label."""
    from .spec import load_spec
    spec = spec or load_spec()
    rec = rec or load_record(kit, topology)
    out = Path(outdir or view_dir(kit.name))
    work = Path(workdir or build_dir(kit.name, topology) / "views")
    work.mkdir(parents=True, exist_ok=True)
    block_text = render_block(kit, rec)
    name, pins = subckt_pins(block_text)
    if name != topology:
        raise ZapError(f"views: the block netlist's subckt is '{name}', expected '{topology}'")
    files = {}
    files["sym"] = write_symbol(kit, block_text, out / f"{topology}.sym")
    files["sch"] = write_schematic(kit, block_text, out / f"{topology}.sch")
    # LEF
    ab = abstract(kit, built.gds, built.cell, pins)
    files["lef"] = write_lef(kit, ab, pins, out / f"{topology}.lef",
                             note=f"{topology} on {kit.name}: abstract of the built layout (zapshift views); "
                                  f"SIZE = drawn boundary, pins = labelled pin shapes, OBS = other metal")
    # Liberty: the extracted block through the characterisation bench
    blk = work / "block_extracted.spice"
    blk.write_text(extracted_text)
    load = float(spec.row("load").limit)
    loads = [round(load * f, 6) for f in LOAD_FACTORS]
    lcs = [lc for lc in liberty_corners(spec) if not corners or lc.label in corners]
    got = characterise(kit, topology, blk, [lc.corner for lc in lcs], SLEWS, loads, work / "liberty",
                       jobs=jobs, quiet=quiet)
    chars = []
    for lc, ch in zip(lcs, got):
        tag = lc.corner.name.replace(".", "p").replace("-", "m")
        fname = f"{topology}.lib" if lc.label == "typical" else f"{topology}_{tag}.lib"
        files[f"lib_{lc.label}"] = write_liberty(
            kit, topology, pins, ch, built.areas["block"], out / fname,
            libname=f"zapshift_{kit.name}_{topology}_{tag}",
            note=f"{topology} on {kit.name}, {lc.label} corner {lc.corner.name}: post-extraction NLDM (zapshift views)")
        chars.append((lc.label, ch))
    typ = next((c for lbl, c in chars if lbl == "typical"), None)
    if typ is None:
        raise ZapError("views: the typical corner is needed (Verilog delays)")
    tplh = bilinear(typ.slews, typ.loads, typ.tables["cell_rise"], VERILOG_SLEW, load)
    tphl = bilinear(typ.slews, typ.loads, typ.tables["cell_fall"], VERILOG_SLEW, load)
    files["v"] = write_verilog(topology, pins, tplh, tphl, out / f"{topology}.v",
                               note=f"{topology} on {kit.name}: behavioural model (zapshift views); delays = "
                                    f"typical post-extraction at {VERILOG_SLEW:g} ns input slew, {load:g} pF")
    files["tb"] = write_verilog_tb(topology, pins, out / f"tb_{topology}.v")
    manifest = {
        "kit": kit.name, "topology": topology, "record": str(Path("netlists") / kit.name / f"{topology}.yaml"),
        "record_hash": record_hash(kit, rec), "pins": pins,
        "boundary_um": list(ab.bbox), "areas_um2": built.areas,
        "verilog_delay_ns": {"rise": round(tplh, 4), "fall": round(tphl, 4), "slew_ns": VERILOG_SLEW, "load_pf": load},
        "liberty": {lbl: {"corner": c.corner.name, "file": files[f"lib_{lbl}"].name, "slews_ns": c.slews,
                          "loads_pf": c.loads, "leakage_nw": c.leakage,
                          "cin_pf": round((c.cin_rise + c.cin_fall) / 2, 5)} for lbl, c in chars},
        "files": {k: p.name for k, p in files.items()},
    }
    mp = out / "views.json"
    mp.write_text(json.dumps(manifest, indent=1) + "\n")
    files["manifest"] = mp
    return Views(kit.name, topology, out, files, chars, ab, tplh, tphl, manifest)


def cli(args) -> int:
    from . import pex
    from .datasheet import datasheet
    if not args.kit or not args.topology:
        raise ZapError("views: name the block: --kit K --topology T (views are made for one block per kit)")
    kit = load_kit(args.kit)
    t = args.topology
    corners = args.corners or "ci"
    mc = 40 if args.mc is None else args.mc
    rec = load_record(kit, t)
    base = build_dir(kit.name, t) / "views"
    t0 = time.monotonic()
    p = pex.run_block(kit, t, corners, mc, jobs=args.jobs or 3, quiet=args.quiet, rec=rec,
                      outdir=base / "pex", with_rc=False)
    v = make_views(kit, t, p.built, p.c_only.text, rec=rec, workdir=base, jobs=args.jobs or 3, quiet=args.quiet)
    for k, f in v.files.items():
        print(f"  {k:12s} {f.relative_to(ROOT)}")
    ds = datasheet(kit, t, p, v)
    print(f"  {'datasheet':12s} {ds.relative_to(ROOT)}")
    print(f"{kit.name}/{t}: views written in {time.monotonic() - t0:.0f} s (extracted block "
          f"{'PASS' if p.ok else 'FAIL'} against the spec)")
    return 0
