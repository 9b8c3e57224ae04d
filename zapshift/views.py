"""Designer views of a block: what it takes to use it in a design.

    python -m zapshift views --kit K --topology T [--corners ci|full] [--mc N]

writes views/<kit>/ for that block and datasheet/<kit>.md (an enable variant, <topology>_en: its
views beside the winner's, manifest views_<topology>.json, no datasheet):

- `<topology>.sym` / `<topology>.sch`: xschem symbol (the block's pins, netlist.BLOCK_PINS: IN OUT
  VDDL VDDH VSS, or IN EN OUT VDDL VDDH VSS for an enable variant) and schematic of the
  block drawn with the kit's own device symbols (kits/<kit>.yaml `views.xschem`), generated from the
  rendered block netlist; netlisted headless (`xschem -n -q -x -s`, see `xschem_netlist`) it gives
  the devices, models, sizes and nets of netlists/<kit>/<topology>.spice;
- `<topology>.lef`: abstract of the built layout (SIZE = the drawn boundary = the top cell's bounding
  box, pins = the pin-purpose shapes under the pin labels, OBS = the rest of the metal);
- `<topology>.v` + `tb_<topology>.v`: behavioural Verilog (OUT follows IN after the typical
  post-extraction rise/fall delay at the spec's load; X on OUT while a supply is off; with EN:
  OUT = IN AND EN (xor the record's invert), EN low holds OUT whatever IN, an EN edge reaches OUT
  after the EN arc's own delay, EN x/z gives X) and its Icarus Verilog testbench;
- `<topology>.lib` (typical) and `<topology>_<corner>.lib` (the two extreme CI corners): NLDM
  delay and output transition over input slew x output load for every input pin's arc to OUT
  (IN; and EN with IN held high), leakage per input state (IN, or IN x EN), each input pin's
  capacitance, all from templates/benches/liberty.cir.j2 run on the extracted block;
- `views.json` / `views_<topology>.json`: the manifest (topology, record, corners, the figures the
  views were made from; a variant's also holds the enable rows of its extracted benches).

The pins, their roles (PIN_ROLE) and functions (PIN_FUNCTION: data or enable) decide the arcs,
leakage states and Verilog behaviour; no view names a topology.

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
PIN_ROLE = {"IN": ("input", "signal"), "EN": ("input", "signal"), "OUT": ("output", "signal"),
            "VDDL": ("inout", "power"), "VDDH": ("inout", "power"), "VSS": ("inout", "ground")}
# What an input pin does in the block's function, OUT = AND(data, enables) (xor the record's
# `invert`): the data pin is the level-shifted signal; an enable pin gates it (low: OUT rests in its
# IN = 0 state whatever IN). Every view takes its arcs, states and checks from this and the pin list.
PIN_FUNCTION = {"IN": "data", "EN": "enable"}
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


def manifest_name(topology: str) -> str:
    """views.json names the kit's winner (the datasheet's block); an enable variant written beside
    it has its own manifest, views_<topology>.json."""
    from . import VARIANT_TOPOLOGIES
    return f"views_{topology}.json" if topology in VARIANT_TOPOLOGIES else "views.json"


# ============================================================================ pins and function
def input_pins(pins) -> list[str]:
    """The block's input pins, the data pin first (each has an arc to OUT in the Liberty view)."""
    ins = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "input"]
    unknown = [p for p in ins if p not in PIN_FUNCTION]
    if unknown:
        raise ZapError(f"zapshift/views.py: input pin(s) {unknown} have no entry in PIN_FUNCTION")
    data = [p for p in ins if PIN_FUNCTION[p] == "data"]
    if len(data) != 1:
        raise ZapError(f"views: a block has one data input, pins {list(pins)} have {data}")
    return data + [p for p in ins if PIN_FUNCTION[p] != "data"]


def out_level(levels: dict, invert: bool = False) -> bool:
    """OUT for input levels {pin: 0/1}: AND of the inputs (data and enables), xor invert."""
    return all(bool(v) for v in levels.values()) != bool(invert)


def out_function(pins, invert: bool = False) -> str:
    """Liberty function of OUT: 'IN' for a plain block, 'IN & EN' with an enable pin."""
    f = " & ".join(input_pins(pins))
    return f"!({f})" if invert else f


def leak_key(levels: dict) -> str:
    """Name of an input state: 'hi' / 'lo' with one input (the plain block's names), else e.g.
    'in1_en0'."""
    if len(levels) == 1:
        return "hi" if next(iter(levels.values())) else "lo"
    return "_".join(f"{p.lower()}{int(v)}" for p, v in levels.items())


def leak_when(levels: dict) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in levels.items())


LEAK_SEG = 300e-9          # s: one input state of the leakage run (measured over its last 100 ns)


def leakage_plan(pins) -> dict:
    """Every input state in turn, each input a PULSE: input k is high in segments j with
    (j >> k) even, so the data pin alternates fastest (plain block: IN high 100..400 ns, low
    400..700 ns) and the states are visited once each."""
    ins = input_pins(pins)
    n = 2 ** len(ins)
    t0 = 100e-9
    sources = [{"node": p.lower(), "td": t0, "pw": LEAK_SEG * 2 ** k, "per": 2 * LEAK_SEG * 2 ** k}
               for k, p in enumerate(ins)]
    states = []
    for j in range(n):
        levels = {p: int((j >> k) % 2 == 0) for k, p in enumerate(ins)}
        end = t0 + (j + 1) * LEAK_SEG
        states.append({"key": leak_key(levels), "levels": levels, "t0": end - 100e-9, "t1": end})
    order = ", then ".join(" ".join(f"{p} {'high' if v else 'low'}" for p, v in s["levels"].items())
                           for s in states)
    return {"sources": sources, "states": states, "stop": t0 + n * LEAK_SEG,
            "comment": f"{LEAK_SEG * 1e9:g} ns each from 100 ns: {order}"}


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
    """Characterisation of the block at one corner (units: ns, pF, nW): the arc from input `pin` to
    OUT (tables, the pin's capacitance); on the data pin's Char, `arcs` holds the other inputs' Chars
    (an enable block: 'EN') and `leakage` the supply power per input state (views.leak_key)."""
    corner: object
    vddl: float
    vddh: float
    slews: list
    loads: list
    tables: dict                    # cell_rise, cell_fall, rise_transition, fall_transition: [slew][load]
    cin_rise: float
    cin_fall: float
    leakage: dict = field(default_factory=dict)   # 'lo' / 'hi' (or 'in1_en0', ...) -> nW
    seconds: float = 0.0
    pin: str = "IN"
    arcs: dict = field(default_factory=dict)      # other input pin -> its Char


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
                 leakage: bool = True, jobs: int | None = None, quiet: bool = True, io=None,
                 arcs: list | None = None) -> list[Char]:
    """NLDM tables over slews (ns) x loads (pF) at each corner, from templates/benches/liberty.cir.j2
    run on the netlist in `block`: one deck per (corner, input pin, slew), the loads in turn inside
    it, all decks in one parallel run. Each input pin of the block (io: sim.BlockIO, default from
    netlist.BLOCK_PINS; `arcs` narrows them) toggles in its own decks while the others are held at
    VDDL (enabled). Leakage, in every input state, rides on each corner's first data-pin deck."""
    from .ngspice import prepare_dir, run
    from .sim import block_io
    io = io or block_io(topology)
    ins = input_pins(io.pins)
    arcs = [p for p in ins if arcs is None or p in arcs]
    if not arcs or arcs[0] != ins[0]:
        raise ZapError(f"views: characterise needs the data pin {ins[0]} among the arcs, got {arcs}")
    plan_leak = leakage_plan(io.pins) if leakage else None
    d = prepare_dir(kit, outdir)
    decks, plan = [], []
    for corner in corners:
        vddl, vddh = kit.vddl * corner.vddl_f, kit.vddh * corner.vddh_f
        for pin in arcs:
            tag = "" if pin == ins[0] else f"_{pin.lower()}"
            held = [q.lower() for q in ins if q != pin]
            for i, s in enumerate(slews):
                pts = [_point(f"s{i}l{j}", s, c) for j, c in enumerate(loads)]
                name = f"liberty_{corner.name}{tag}_s{i}".replace(".", "p").replace("-", "m")
                deck = d / f"{name}.cir"
                lk = plan_leak if (pin == ins[0] and i == 0) else None
                render(kit, "benches/liberty.cir.j2", deck, topology=topology, block=block,
                       cload=f"{loads[0]:g}p", corner=corner, vddl=vddl, vddh=vddh, points=pts, leak=lk,
                       name=name, io=io, drive=pin.lower(), held=held)
                decks.append(deck)
                plan.append((corner, pin, i, [p["key"] for p in pts], lk))
    t0 = time.monotonic()
    res = run(kit, decks, jobs=jobs, label=f"liberty {kit.name}/{topology}", quiet=quiet)
    secs = time.monotonic() - t0
    figs = ("dr", "df", "tr", "tf", "qr", "qf")
    out = []
    for corner in corners:
        vddl, vddh = kit.vddl * corner.vddl_f, kit.vddh * corner.vddh_f
        by_pin = {}
        leak = {}
        for pin in arcs:
            tables = {k: [[None] * len(loads) for _ in slews]
                      for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            qs = []
            for r, (c, p_, i, ks, lk) in zip(res, plan):
                if c is not corner or p_ != pin:
                    continue
                need = [f"{f}_{k}" for k in ks for f in figs]
                if lk:
                    need += [f"{q}_{st['key']}" for st in lk["states"] for q in ("p", "v")]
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
                    for st in lk["states"]:
                        vo, high = v[f"v_{st['key']}"], out_level(st["levels"], io.invert)
                        if (vo < 0.9 * vddh) if high else (vo > 0.1 * vddh):
                            raise ZapError(f"liberty bench: OUT not at its level in the leakage state "
                                           f"{leak_when(st['levels'])} ({vo:.3g} V, expected "
                                           f"{'high' if high else 'low'}); deck {r.deck}")
                        leak[st["key"]] = v[f"p_{st['key']}"] * 1e9
            cr = sum(q[0] for q in qs) / len(qs) / vddl * 1e12
            cf = sum(q[1] for q in qs) / len(qs) / vddl * 1e12
            by_pin[pin] = Char(corner, vddl, vddh, list(slews), list(loads), tables, cr, cf, {}, secs, pin)
        main = by_pin.pop(ins[0])
        main.leakage = leak
        main.arcs = by_pin
        out.append(main)
    return out


def _fmt_row(vals) -> str:
    return ", ".join(f"{v:.4f}" for v in vals)


def write_liberty(kit: Kit, topology: str, pins: list[str], ch: Char, area: float, out: Path,
                  libname: str, note: str = "", invert: bool = False) -> Path:
    """One corner's Liberty view: per input pin (views.input_pins: the data pin, then an enable
    pin) its capacitance and its NLDM arc to OUT (with more than one input, each arc under the
    condition that the other inputs are high); leakage per input state; OUT's function."""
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
    ins = input_pins(pins)
    chars = {ins[0]: ch, **ch.arcs}
    missing = [p for p in ins if p not in chars]
    if missing:
        raise ZapError(f"views: no characterisation of the arc(s) {missing} -> OUT for {topology}")
    states = sorted(leakage_plan(pins)["states"], key=lambda st: tuple(st["levels"].values()))
    if {st["key"] for st in states} != set(leak):
        raise ZapError(f"views: leakage states {sorted(leak)}, expected {[st['key'] for st in states]}")
    L += [f"    cell_leakage_power : {sum(leak.values()) / len(leak):.4f} ;"]
    for st in states:
        L += ["    leakage_power () {", f'      when : "{leak_when(st["levels"])}" ;',
              f"      value : {leak[st['key']]:.4f} ;", "    }"]
    sense = "negative_unate" if invert else "positive_unate"
    for p in pins:
        direction, role = PIN_ROLE.get(p, ("inout", "signal"))
        if role != "signal":
            continue
        if direction == "input":
            cp = chars[p]
            kind = "enable" if PIN_FUNCTION[p] == "enable" else "data"
            L += [f"    pin ({p}) {{", "      direction : input ;",
                  f"      capacitance : {(cp.cin_rise + cp.cin_fall) / 2:.5f} ;",
                  f"      rise_capacitance : {cp.cin_rise:.5f} ;", f"      fall_capacitance : {cp.cin_fall:.5f} ;",
                  "      related_power_pin : VDDL ;", "      related_ground_pin : VSS ;",
                  f"      level_shifter_{kind}_pin : true ;", "      input_signal_level : VDDL ;", "    }"]
        else:
            L += [f"    pin ({p}) {{", "      direction : output ;", f'      function : "{out_function(pins, invert)}" ;',
                  f"      max_capacitance : {max(ch.loads):g} ;",
                  "      related_power_pin : VDDH ;", "      related_ground_pin : VSS ;",
                  "      power_down_function : \"!VDDL + !VDDH + VSS\" ;"]
            for q in ins:
                L += ["      timing () {", f'        related_pin : "{q}" ;', f"        timing_sense : {sense} ;",
                      "        timing_type : combinational ;"]
                others = [o for o in ins if o != q]
                if others:
                    cond = " & ".join(others)
                    L += [f'        when : "{cond}" ;', f'        sdf_cond : "{cond}" ;']
                for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    rows = ", \\\n            ".join(f'"{_fmt_row(r)}"' for r in chars[q].tables[t])
                    L += [f"        {t} ({tmpl}) {{", f"          values ({rows}) ;", "        }"]
                L += ["      }"]
            L += ["    }"]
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
    tk = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

    def tables(body):
        got = {}
        for k in tk:
            m = re.search(rf"{k}\s*\(\S+\)\s*\{{\s*values\s*\((.*?)\)\s*;", body, re.S)
            if m:
                got[k] = [nums(r) for r in re.findall(r'"([^"]*)"', m.group(1))]
        return got
    # one timing group per related pin, each up to the next (or the end of the text)
    starts = [m.start() for m in re.finditer(r"^\s*timing\s*\(\)", text, re.M)] + [len(text)]
    out["arcs"], out["when"] = {}, {}
    for a, b in zip(starts, starts[1:]):
        body = text[a:b]
        rp = re.search(r'related_pin\s*:\s*"(\w+)"', body).group(1)
        out["arcs"][rp] = tables(body)
        w = re.search(r'when\s*:\s*"([^"]*)"', body)
        out["when"][rp] = w.group(1) if w else None
    out["tables"] = out["arcs"].get("IN") or tables(text)
    out["leakage"] = {}
    for w, v in re.findall(r'leakage_power\s*\(\)\s*\{\s*when\s*:\s*"([^"]*)"\s*;\s*value\s*:\s*(\S+)\s*;', text):
        terms = [t.strip() for t in w.split("&")]
        out["leakage"][leak_key({t.lstrip("!"): int(not t.startswith("!")) for t in terms})] = float(v)
    out["pins"] = re.findall(r"^\s*pin\s*\((\w+)\)", text, re.M)
    out["pg_pins"] = re.findall(r"^\s*pg_pin\s*\((\w+)\)", text, re.M)
    out["caps"] = {p: float(c) for p, c in
                   re.findall(r"pin\s*\((\w+)\)\s*\{\s*direction\s*:\s*input\s*;\s*capacitance\s*:\s*(\S+)\s*;", text)}
    out["cin"] = out["caps"].get("IN")
    m = re.search(r'function\s*:\s*"([^"]*)"', text)
    out["function"] = m.group(1) if m else None
    out["enable_pins"] = re.findall(r"pin\s*\((\w+)\)\s*\{[^}]*?level_shifter_enable_pin\s*:\s*true", text, re.S)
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
def write_verilog(topology: str, pins: list[str], tplh: float, tphl: float, out: Path, note: str = "",
                  arcs: dict | None = None, invert: bool = False) -> Path:
    """Behavioural model: OUT follows IN after TPLH (rising) / TPHL (falling), ns; OUT is X while a
    supply is off (a power pin not at its on level: 1 for power, 0 for ground) and for IN not 0/1.
    A block with enable pins (views.input_pins) gets write_verilog_en's model; arcs: enable pin ->
    (OUT rise, OUT fall) delay in ns after an edge of that pin."""
    if len(input_pins(pins)) > 1:
        return write_verilog_en(topology, pins, tplh, tphl, arcs or {}, out, note, invert)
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


def write_verilog_tb(topology: str, pins: list[str], out: Path, invert: bool = False) -> Path:
    """Testbench: both edges just before and after their delays, each supply switched off and on,
    an unknown input. Prints 'TB PASS' or 'TB FAIL <n>' and one line per failed check. A block with
    enable pins: write_verilog_tb_en."""
    if len(input_pins(pins)) > 1:
        return write_verilog_tb_en(topology, pins, out, invert)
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


def _vname(p: str) -> str:
    return f"T{p}"


def _supply_expr(pins) -> tuple[list, list, str]:
    power = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "power"]
    ground = [p for p in pins if PIN_ROLE.get(p, ("", ""))[1] == "ground"]
    ok = " && ".join([f"({p} === 1'b1)" for p in power] + [f"({p} === 1'b0)" for p in ground]) or "1'b1"
    return power, ground, ok


def write_verilog_en(topology: str, pins: list[str], tplh: float, tphl: float, arcs: dict, out: Path,
                     note: str = "", invert: bool = False) -> Path:
    """Behavioural model of a block with enable pins: OUT = (data AND every enable) xor INVERT. An
    edge of the data pin reaches OUT after TPLH / TPHL (OUT rising / falling), an edge of an enable
    pin after T<pin>_LH / T<pin>_HL (its own measured arc). An enable low forces the IN = 0 state
    whatever the data pin (also x/z); an enable x/z, a data pin x/z with every enable high, or a
    supply off gives OUT = x."""
    ins = input_pins(pins)
    data, ens = ins[0], ins[1:]
    outs = [p for p in pins if PIN_ROLE.get(p, ("",))[0] == "output"]
    if len(outs) != 1:
        raise ZapError(f"views: the Verilog model wants one output pin, got {pins}")
    o = outs[0]
    missing = [p for p in ens if p not in arcs]
    if missing:
        raise ZapError(f"views: no {missing} -> {o} delays for the Verilog model of {topology}")
    power, ground, ok = _supply_expr(pins)
    lvl = lambda p: f"(({p} === 1'b1) ? 1'b1 : ({p} === 1'b0) ? 1'b0 : 1'bx)"  # noqa: E731
    en_all = " & ".join(f"{p.lower()}_level" for p in ens)
    en_known = " || ".join(f"({p.lower()}_level === 1'bx)" for p in ens)
    L = [f"// {note or f'{topology}: behavioural model written by zapshift views'}",
         f"// OUT = ({' AND '.join(ins)}){' inverted (record invert: true)' if invert else ''}: "
         f"{' / '.join(ens)} low holds OUT at {'1' if invert else '0'} whatever {data};",
         f"// x on OUT while a supply is off, while {' / '.join(ens)} is x or z, and for {data} x/z with "
         f"{' / '.join(ens)} high.",
         "// Supplies are inout ports: drive them 1 (power on) / 0 (ground) from the testbench; any other",
         "// value (0, x, z on a power pin) means that supply is off and OUT is x.",
         "`timescale 1ns/1ps",
         f"module {topology} ({', '.join(pins)});"] + [f"  input {p};" for p in ins] + [
         f"  output {o};"] + [f"  inout {p};" for p in power + ground] + [
         f"  parameter real TPLH = {tplh:.4f};   // ns, {data} edge -> OUT rise (typical, post-extraction)",
         f"  parameter real TPHL = {tphl:.4f};   // ns, {data} edge -> OUT fall"]
    for p in ens:
        r, f = arcs[p]
        L += [f"  parameter real {_vname(p)}_LH = {r:.4f};   // ns, {p} edge -> OUT rise (typical, post-extraction)",
              f"  parameter real {_vname(p)}_HL = {f:.4f};   // ns, {p} edge -> OUT fall"]
    L += [f"  parameter INVERT = 1'b{int(bool(invert))};",
          f"  wire supplies_on = {ok};"] + [f"  wire {p.lower()}_level = {lvl(p)};" for p in ins] + [
          "  reg out_r = 1'bx;",
          "  reg target;",
          "  real d;"] + [f"  reg {p.lower()}_last = 1'bx;" for p in ens] + [
          "  // the new OUT and the delay of the arc whose input moved (an enable edge wins over a",
          "  // simultaneous data edge); computed here, not by continuous assigns, so no race with them",
          f"  always @({' or '.join(f'{p.lower()}_level' for p in ins)}) begin",
          f"    target = (({en_known}) ? 1'bx : ({data.lower()}_level & {en_all})) ^ INVERT;",
          "    d = (target === 1'b1) ? TPLH : (target === 1'b0) ? TPHL : ((TPLH < TPHL) ? TPLH : TPHL);"]
    for p in ens:
        n = _vname(p)
        L += [f"    if ({p.lower()}_level !== {p.lower()}_last)",
              f"      d = (target === 1'b1) ? {n}_LH : (target === 1'b0) ? {n}_HL : (({n}_LH < {n}_HL) ? {n}_LH : {n}_HL);",
              f"    {p.lower()}_last = {p.lower()}_level;"]
    L += ["    out_r <= #(d) target;", "  end",
          f"  assign {o} = supplies_on ? out_r : 1'bx;", "endmodule", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def write_verilog_tb_en(topology: str, pins: list[str], out: Path, invert: bool = False) -> Path:
    """Testbench of the enable model: with every enable high the data edges before and after
    TPLH / TPHL; each enable's falling and rising edge (data high) before and after its own delay;
    an enable low holds OUT whatever the data pin does (toggles, x); an enable x or z gives x;
    each supply off and floating gives x. Prints 'TB PASS' or 'TB FAIL <n>'."""
    ins = input_pins(pins)
    data, ens = ins[0], ins[1:]
    o = next(p for p in pins if PIN_ROLE.get(p, ("",))[0] == "output")
    power, ground, _ = _supply_expr(pins)
    inv = bool(invert)

    def exp(levels):                       # expected OUT as a Verilog literal
        return f"1'b{int(out_level(levels, inv))}"

    def dly(p, levels):                   # the delay of p's arc to the expected new OUT
        hi = out_level(levels, inv)
        if p == data:
            return "dut.TPLH" if hi else "dut.TPHL"
        return f"dut.{_vname(p)}_{'LH' if hi else 'HL'}"

    state = {p: 1 for p in ins}
    state[data] = 0
    conn = {p: (f"r_{p}" if p in ins else p) for p in pins}
    L = ["`timescale 1ns/1ps", f"module tb_{topology};"] + [
        f"  reg r_{p} = 1'b{state[p]};" for p in ins] + [f"  reg r_{p} = 1'b1;" for p in power] + [
        f"  reg r_{p} = 1'b0;" for p in ground] + [f"  wire {p} = r_{p};" for p in power + ground] + [
        f"  wire {o};", "  integer errors = 0;",
        f"  {topology} dut ({', '.join(f'.{p}({conn[p]})' for p in pins)});",
        "  task check(input exp, input [8*48:1] what);",
        "    begin",
        f"      if ({o} !== exp) begin",
        f'        $display("FAIL %0s: {o}=%b, expected %b at %0t", what, {o}, exp, $realtime);',
        "        errors = errors + 1;", "      end",
        "    end", "  endtask",
        "  real settle;",
        "  initial begin",
        "    settle = 20 * (dut.TPLH + dut.TPHL" + "".join(f" + dut.{_vname(p)}_LH + dut.{_vname(p)}_HL" for p in ens) + ");",
        "    #(settle);",
        f'    check({exp(state)}, "settled, {data} low, enabled");']

    def edge(p, v, what):
        before = exp(state)
        state[p] = v
        d = dly(p, state)
        return [f"    r_{p} = 1'b{v};", f'    #(0.9 * {d}) check({before}, "before the {what} delay");',
                f'    #(0.2 * {d}) check({exp(state)}, "after the {what} delay");', "    #(settle);"]
    L += edge(data, 1, f"{data} rise")
    L += edge(data, 0, f"{data} fall")
    L += [f"    r_{data} = 1'b1;", "    #(settle);"]
    state[data] = 1
    L.append(f'    check({exp(state)}, "{data} high, enabled");')
    for e in ens:
        L += edge(e, 0, f"{e} fall")
        off = exp(state)
        # disabled: the data pin toggles, goes x and z; OUT holds
        for v, name in (("0", "low"), ("1", "high"), ("x", "x"), ("z", "z"), ("0", "low"), ("1", "high")):
            L += [f"    r_{data} = 1'b{v};", f'    #(settle) check({off}, "{e} low, {data} {name}");']
        L += edge(e, 1, f"{e} rise")
        for v in ("x", "z"):
            L += [f"    r_{e} = 1'b{v};", f'    #(settle) check(1\'bx, "{e} {v}");']
        L += [f"    r_{e} = 1'b1;", f'    #(settle) check({exp(state)}, "{e} high again");']
    for p in power + ground:
        off, on = ("1'b0", "1'b1") if p in power else ("1'b1", "1'b0")
        L += [f"    r_{p} = {off};", f'    #1 check(1\'bx, "{p} off");',
              f"    r_{p} = 1'bz;", f'    #1 check(1\'bx, "{p} floating");',
              f"    r_{p} = {on};", f'    #1 check({exp(state)}, "{p} back on");']
    L += [f"    r_{data} = 1'bx;", f'    #(settle) check(1\'bx, "{data} unknown, enabled");',
          f"    r_{data} = 1'b0;"]
    state[data] = 0
    L += [f'    #(settle) check({exp(state)}, "{data} low again");',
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
    arcs: dict = field(default_factory=dict)     # other input pin -> (OUT rise, OUT fall) ns, Verilog's


def record_hash(kit: Kit, rec: dict) -> str:
    return hashlib.sha256(json.dumps(rec, sort_keys=True).encode()).hexdigest()[:16]


def make_views(kit: Kit, topology: str, built, extracted_text: str, rec: dict | None = None,
               outdir: Path | None = None, workdir: Path | None = None, jobs: int | None = 3,
               quiet: bool = True, spec=None, corners: list | None = None, extra: dict | None = None) -> Views:
    """Every view of one block: from its record (schematic side), its built layout (LEF) and its
    extracted netlist (Verilog delays, Liberty). `corners` narrows the Liberty corners by label.
    The pins come from the block netlist (netlist.BLOCK_PINS), the arcs from its input pins
    (views.input_pins), the polarity from the record; `extra` goes into the manifest as it is."""
    from .sim import block_io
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
    io = block_io(topology, rec)
    if list(io.pins) != pins:
        raise ZapError(f"views: the block netlist's pins {pins} are not netlist.BLOCK_PINS['{topology}'] {list(io.pins)}")
    ins = input_pins(pins)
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
                       jobs=jobs, quiet=quiet, io=io)
    chars = []
    for lc, ch in zip(lcs, got):
        tag = lc.corner.name.replace(".", "p").replace("-", "m")
        fname = f"{topology}.lib" if lc.label == "typical" else f"{topology}_{tag}.lib"
        files[f"lib_{lc.label}"] = write_liberty(
            kit, topology, pins, ch, built.areas["block"], out / fname,
            libname=f"zapshift_{kit.name}_{topology}_{tag}", invert=io.invert,
            note=f"{topology} on {kit.name}, {lc.label} corner {lc.corner.name}: post-extraction NLDM (zapshift views)")
        chars.append((lc.label, ch))
    typ = next((c for lbl, c in chars if lbl == "typical"), None)
    if typ is None:
        raise ZapError("views: the typical corner is needed (Verilog delays)")
    tplh = bilinear(typ.slews, typ.loads, typ.tables["cell_rise"], VERILOG_SLEW, load)
    tphl = bilinear(typ.slews, typ.loads, typ.tables["cell_fall"], VERILOG_SLEW, load)
    arcs = {p: (bilinear(typ.slews, typ.loads, c.tables["cell_rise"], VERILOG_SLEW, load),
                bilinear(typ.slews, typ.loads, c.tables["cell_fall"], VERILOG_SLEW, load))
            for p, c in typ.arcs.items()}
    files["v"] = write_verilog(topology, pins, tplh, tphl, out / f"{topology}.v",
                               note=f"{topology} on {kit.name}: behavioural model (zapshift views); delays = "
                                    f"typical post-extraction at {VERILOG_SLEW:g} ns input slew, {load:g} pF",
                               arcs=arcs, invert=io.invert)
    files["tb"] = write_verilog_tb(topology, pins, out / f"tb_{topology}.v", invert=io.invert)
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
    if len(ins) > 1:                 # the other inputs' arcs (an enable block): delays, capacitance, states
        manifest["invert"] = io.invert
        manifest["function"] = out_function(pins, io.invert)
        manifest["verilog_delay_ns"]["arcs"] = {p: {"rise": round(r, 4), "fall": round(f, 4)}
                                                for p, (r, f) in arcs.items()}
        for lbl, c in chars:
            manifest["liberty"][lbl]["arcs"] = {
                p: {"cin_pf": round((a.cin_rise + a.cin_fall) / 2, 5),
                    "delay_ns_at_verilog_point": {
                        t: round(bilinear(a.slews, a.loads, a.tables[t], VERILOG_SLEW, load), 4)
                        for t in ("cell_rise", "cell_fall")}}
                for p, a in c.arcs.items()}
    if extra:
        manifest.update(extra)
    mp = out / manifest_name(topology)
    mp.write_text(json.dumps(manifest, indent=1) + "\n")
    files["manifest"] = mp
    return Views(kit.name, topology, out, files, chars, ab, tplh, tphl, manifest, arcs)


def bench_rows(sim_result, only_enable: bool = False) -> dict:
    """Row id -> worst point, figure, limit, pass of a SimResult (only_enable: the rows that hold
    on blocks with an EN pin, 'applies_to: enable'): the enable bench's figures for the manifest."""
    out = {}
    for rr in sim_result.rows:
        if only_enable and rr.row.extra.get("applies_to") != "enable":
            continue
        k, v = rr.worst()
        out[rr.row.id] = {"bench": rr.row.bench, "point": k, "value": None if v is None else round(v, 4),
                          "unit": rr.row.unit, "limit": rr.row.limit, "kind": rr.row.kind, "pass": rr.ok}
    return out


def cli(args) -> int:
    from . import VARIANT_TOPOLOGIES, pex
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
    extra = None
    if t in VARIANT_TOPOLOGIES:      # what the variant's benches said (the winner's datasheet says it there)
        extra = {"bench_rows_extracted": bench_rows(p.ext, only_enable=True),
                 "spec_check": {"corners": corners, "mc": mc,
                                **{view: {"pass": r.ok, "failed_rows": sorted(k for k, v in bench_rows(r).items()
                                                                               if not v["pass"]),
                                         "failed_runs": len(r.failures)}
                                   for view, r in (("schematic", p.sch), ("extracted", p.ext))}}}
    v = make_views(kit, t, p.built, p.c_only.text, rec=rec, workdir=base, jobs=args.jobs or 3, quiet=args.quiet,
                   extra=extra)
    for k, f in v.files.items():
        print(f"  {k:12s} {f.relative_to(ROOT)}")
    for pin, (r, f) in v.arcs.items():
        print(f"  {pin} -> OUT (typical, {VERILOG_SLEW:g} ns, Liberty): rise {r:.3f} ns, fall {f:.3f} ns")
    for rid, row in (extra or {}).get("bench_rows_extracted", {}).items():
        print(f"  {rid} (extracted, {row['bench']} bench): {row['value']} {row['unit']} at {row['point']} "
              f"(limit {row['limit']:g}): {'PASS' if row['pass'] else 'FAIL'}")
    for view, chk in (extra or {}).get("spec_check", {}).items():
        if isinstance(chk, dict):
            print(f"  spec ({view}, {corners} corners): {'PASS' if chk['pass'] else 'FAIL ' + ', '.join(chk['failed_rows'])}")
    if t in VARIANT_TOPOLOGIES:      # the datasheet is the winner's (views.json); a variant has none
        print(f"  (no datasheet for the variant {t}: datasheet/{kit.name}.md stays the winner's)")
    else:
        ds = datasheet(kit, t, p, v)
        print(f"  {'datasheet':12s} {ds.relative_to(ROOT)}")
    print(f"{kit.name}/{t}: views written in {time.monotonic() - t0:.0f} s (extracted block "
          f"{'PASS' if p.ok else 'FAIL'} against the spec)")
    return 0
