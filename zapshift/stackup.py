"""Stackup XML in the IHP openEMS workflow's layered schema: written from the kit data, read back
for strap sizing (Rs = 1 / (sigma * t)), and checked against Magic's extracted sheet resistance."""
import math
import re
import shutil
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, ZapError, build_dir, tools
from .kit import Kit, load_kit
from .yamlio import need

STACKUP_DIR = ROOT / "stackup"


def stackup_path(kit: Kit) -> Path:
    return STACKUP_DIR / f"{kit.name}.xml"


def build_xml(kit: Kit) -> ET.Element:
    st = kit["stackup"]
    root = ET.Element("Stackup", schemaVersion="2.0")
    mats = ET.SubElement(root, "Materials")
    for name, (gds, zmin, zmax) in st["conductors"].items():
        m = kit["metals"][name]
        sigma = 1.0 / (m["rs"] * (zmax - zmin) * 1e-6)
        ET.SubElement(mats, "Material", Name=name, Type="Conductor", Permittivity="1",
                      DielectricLossTangent="0", Conductivity=f"{sigma:.6g}")
    for name, (typ, eps, sigma) in st["materials"].items():
        ET.SubElement(mats, "Material", Name=name, Type=typ, Permittivity=f"{eps:g}",
                      DielectricLossTangent="0", Conductivity=f"{sigma:g}")
    el = ET.SubElement(root, "ELayers", LengthUnit="um")
    diel = ET.SubElement(el, "Dielectrics")
    for name, mat, t in st["dielectrics"]:
        ET.SubElement(diel, "Dielectric", Name=name, Material=mat, Thickness=f"{t:.4f}")
    layers = ET.SubElement(el, "Layers")
    ET.SubElement(layers, "Substrate", Offset=f"{st['substrate_offset']:g}")
    for name, (gds, zmin, zmax) in st["conductors"].items():
        ET.SubElement(layers, "Layer", Name=name, Type="conductor", Zmin=f"{zmin:.4f}", Zmax=f"{zmax:.4f}",
                      Material=name, Layer=str(gds))
    ET.indent(root)
    return root


def write_stackup(kit: Kit, path: Path | None = None) -> Path:
    path = Path(path or stackup_path(kit))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    ET.ElementTree(build_xml(kit)).write(tmp, encoding="unicode", xml_declaration=False)
    tmp.replace(path)
    return path


def _attr(el: ET.Element, key: str, path: Path, what: str, number: bool = False) -> str | float:
    if key not in el.attrib:
        raise ZapError(f"{path}: <{el.tag} Name=\"{el.get('Name', '?')}\"> has no attribute '{key}' ({what})")
    v = el.attrib[key]
    if number:
        try:
            v = float(v)
        except ValueError:
            raise ZapError(f"{path}: <{el.tag} Name=\"{el.get('Name')}\"> {key}=\"{v}\" is not a number") from None
    return v


def read_stackup(path: Path) -> dict:
    """Conductor layers: name -> {layer, zmin, zmax, t, sigma, rs}; t in um, sigma S/m, rs Ohm/sq."""
    path = Path(path)
    if not path.is_file():
        raise ZapError(f"{path}: stackup file not found (write it with 'python -m zapshift stackup')")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ZapError(f"{path}: malformed XML: {e}") from None
    if root.tag != "Stackup":
        raise ZapError(f"{path}: root element is <{root.tag}>, expected <Stackup>")
    mats = root.find("Materials")
    layers = root.find("ELayers/Layers")
    if mats is None or layers is None:
        raise ZapError(f"{path}: needs <Materials> and <ELayers><Layers>")
    if root.find("ELayers").get("LengthUnit", "um") != "um":
        raise ZapError(f"{path}: <ELayers LengthUnit> must be 'um'")
    sigma = {}
    for m in mats.findall("Material"):
        name = _attr(m, "Name", path, "material name")
        if _attr(m, "Type", path, "material type") == "Conductor":
            sigma[name] = _attr(m, "Conductivity", path, "S/m", number=True)
    out = {}
    for lay in layers.findall("Layer"):
        if _attr(lay, "Type", path, "layer type") != "conductor":
            continue
        name = _attr(lay, "Name", path, "layer name")
        zmin = _attr(lay, "Zmin", path, "um", number=True)
        zmax = _attr(lay, "Zmax", path, "um", number=True)
        mat = _attr(lay, "Material", path, "material")
        gds = _attr(lay, "Layer", path, "GDS layer")
        if not str(gds).isdigit():
            raise ZapError(f"{path}: <Layer Name=\"{name}\"> Layer=\"{gds}\" is not a GDS layer number")
        t = zmax - zmin
        if t <= 0:
            raise ZapError(f"{path}: <Layer Name=\"{name}\"> has non-positive thickness Zmax-Zmin = {t:g} um")
        if mat not in sigma:
            raise ZapError(f"{path}: <Layer Name=\"{name}\"> uses Material=\"{mat}\", not a conductor in <Materials>")
        if sigma[mat] <= 0:
            raise ZapError(f"{path}: <Material Name=\"{mat}\"> has non-positive Conductivity {sigma[mat]:g}")
        out[name] = {"layer": int(gds), "zmin": zmin, "zmax": zmax, "t": t, "sigma": sigma[mat],
                     "rs": 1.0 / (sigma[mat] * t * 1e-6)}
    if not out:
        raise ZapError(f"{path}: <ELayers><Layers> holds no <Layer Type=\"conductor\">")
    return out


def sheet_resistance(kit: Kit, metal: str, path: Path | None = None) -> tuple[float, str]:
    """Rs of a metal from the stackup XML when written, else from the kit data (named as source)."""
    path = Path(path or stackup_path(kit))
    if path.is_file():
        layers = read_stackup(path)
        if metal not in layers:
            raise ZapError(f"{path}: no conductor layer '{metal}'")
        return layers[metal]["rs"], str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return kit["metals"][metal]["rs"], f"{kit.path.relative_to(ROOT)} (stackup XML not written yet)"


# ---------------------------------------------------------------- agreement check with Magic
@dataclass
class Terminal:
    name: str      # label given in Magic (the kit's marker name)
    x: float       # um, point on the strap where the terminal meets it
    y: float


@dataclass
class StrapResult:
    metal: str
    squares: float
    rs_xml: float
    r_magic: float
    tolerance: float

    @property
    def rs_magic(self) -> float:
        return self.r_magic / self.squares

    @property
    def diff(self) -> float:
        """Rs_magic relative to Rs_xml, percent."""
        return 100.0 * (self.rs_magic / self.rs_xml - 1.0)

    @property
    def ok(self) -> bool:
        return abs(self.diff) <= 100.0 * self.tolerance


def check_config(kit: Kit) -> dict:
    """The kit's `stackup_check` section, validated."""
    sc = need(kit.data, "stackup_check", kit.path, "")
    need(sc, "squares", kit.path, "stackup_check.", (int, float))
    need(sc, "tolerance", kit.path, "stackup_check.", (int, float))
    for metal, m in need(sc, "metals", kit.path, "stackup_check.", dict).items():
        if metal not in kit["metals"]:
            raise ZapError(f"{kit.path}: field 'stackup_check.metals.{metal}' is not in 'metals'")
        need(m, "magic", kit.path, f"stackup_check.metals.{metal}.", str)
        w = need(m, "width", kit.path, f"stackup_check.metals.{metal}.", (int, float))
        if w < kit["metals"][metal]["wmin"]:
            raise ZapError(f"{kit.path}: field 'stackup_check.metals.{metal}.width' = {w:g} um is below "
                           f"the metal's minimum width metals.{metal}.wmin = {kit['metals'][metal]['wmin']:g} um")
    if len(kit["markers"]) < 2:
        raise ZapError(f"{kit.path}: field 'markers' needs two terminals for the strap check")
    return sc


def draw_strap(kit: Kit, metal: str, width: float, squares: float, gds: Path) -> str:
    """GDS of a straight strap: `squares` squares of `metal` between two terminal pads, each pad
    covered by a marker polygon (the kit's first two markers, one per terminal). Returns the cell name."""
    import klayout.db as kdb
    layer, datatype = kit["metals"][metal]["gds"]
    (_, ma), (_, mb) = list(kit["markers"].items())[:2]
    length = squares * width
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = f"strap_{metal}"
    top = ly.create_cell(cell)
    top.shapes(ly.layer(layer, datatype)).insert(kdb.DBox(-width, 0, length + width, width))
    top.shapes(ly.layer(*ma)).insert(kdb.DBox(-width, 0, 0, width))
    top.shapes(ly.layer(*mb)).insert(kdb.DBox(length, 0, length + width, width))
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(gds)
    return cell


def read_terminals(kit: Kit, metal: str, gds: Path) -> tuple[Terminal, Terminal, float]:
    """Terminals from the GDS markers (Magic drops layers 201+): each is the midpoint of the marker
    edge facing the other marker. Also returns the strap's squares between them, measured on the
    drawn metal (distance between the terminals / strap width there)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    boxes = []
    for name, (layer, datatype) in list(kit["markers"].items())[:2]:
        li = ly.find_layer(layer, datatype)
        region = kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()
        if region.count() != 1:
            raise ZapError(f"{gds}: expected one marker polygon on layer {layer}/{datatype} "
                           f"(terminal {name}), found {region.count()}")
        boxes.append((name, region.bbox().to_dtype(ly.dbu)))
    (na, a), (nb, b) = boxes
    if a.right <= b.left:        # along x
        ta, tb = Terminal(na, a.right, a.center().y), Terminal(nb, b.left, b.center().y)
    elif b.right <= a.left:
        ta, tb = Terminal(na, a.left, a.center().y), Terminal(nb, b.right, b.center().y)
    elif a.top <= b.bottom:      # along y
        ta, tb = Terminal(na, a.center().x, a.top), Terminal(nb, b.center().x, b.bottom)
    elif b.top <= a.bottom:
        ta, tb = Terminal(na, a.center().x, a.bottom), Terminal(nb, b.center().x, b.top)
    else:
        raise ZapError(f"{gds}: the two terminal markers overlap")
    along_x = ta.y == tb.y
    length = abs(tb.x - ta.x) if along_x else abs(tb.y - ta.y)
    li = ly.find_layer(*kit["metals"][metal]["gds"])
    mbox = kdb.Region(top.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu) if li is not None else kdb.DBox()
    width = mbox.height() if along_x else mbox.width()
    if width <= 0 or length <= 0:
        raise ZapError(f"{gds}: no {metal} strap between the terminal markers")
    return ta, tb, length / width


def two_point_resistance(resistors: list[tuple[str, str, float]], a: str, b: str, where: Path) -> float:
    """Resistance between nodes a and b of a resistor network (nodal analysis)."""
    nodes = sorted({n for r in resistors for n in r[:2]})
    for n in (a, b):
        if n not in nodes:
            raise ZapError(f"{where}: Magic's extracted network has no node '{n}' (nodes: {', '.join(nodes) or 'none'})")
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for n1, n2, r in resistors:
        if not r > 0:
            raise ZapError(f"{where}: Magic wrote a non-positive resistor {n1}-{n2} = {r}")
        i, j = idx[n1], idx[n2]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    keep = [i for i in range(len(nodes)) if i != idx[b]]          # b grounded
    inj = np.zeros(len(nodes))
    inj[idx[a]] = 1.0                                              # 1 A into a
    try:
        v = np.linalg.solve(g[np.ix_(keep, keep)], inj[keep])
    except np.linalg.LinAlgError:
        raise ZapError(f"{where}: terminals '{a}' and '{b}' are not connected in Magic's network") from None
    return float(v[keep.index(idx[a])])


def magic_resistance(kit: Kit, metal: str, gds: Path, ta: Terminal, tb: Terminal, work: Path) -> float:
    """Strap resistance between the two terminals, extracted by Magic (extresist) and read back."""
    from .netlist import render
    if shutil.which("magic") is None:
        raise ZapError(f"{kit.path}: tool 'magic' (tools.need) is not on PATH")
    magic_layer = kit["metals"].get(metal, {}).get("magic") or kit["stackup_check"]["metals"][metal]["magic"]
    cell = gds.stem
    for stale in work.glob(f"{cell}.*"):
        if stale.suffix != ".gds":
            stale.unlink()
    tcl = work / f"{cell}.tcl"
    render(kit, "magic/strap_extract.tcl.j2", out=tcl, gds=gds.name, cell=cell, a=ta, b=tb,
           magic_layer=magic_layer)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.tool_path("magicrc")), tcl.name]
    try:
        p = tools.run(cmd, cwd=work, env=kit.env(), timeout=120, source=kit.source("need"), what="magic")
    except tools.ToolTimeout as e:
        raise ZapError(f"magic: timed out extracting {tcl}; {tools.describe_ended(e.ended)}") from None
    log = work / f"{cell}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ZapError(f"magic: exit {p.returncode} on {tcl} (see {log})")
    if "ZAP error" in p.stdout:
        raise ZapError(f"magic: extracted no resistance network for {metal} (see {log})")
    res = [(m.group(1), m.group(2), float(m.group(3)))
           for m in re.finditer(r'^ZAP resist "?([^"\s]+?)"? "?([^"\s]+?)"? (\S+)$', p.stdout, re.M)]
    if not res:
        raise ZapError(f"magic: no resistors in {work / (cell + '.res.ext')} for {metal} (see {log})")
    r = two_point_resistance(res, ta.name, tb.name, log)
    if not (math.isfinite(r) and r > 0):
        raise ZapError(f"magic: resistance {r} between {ta.name} and {tb.name} is not sane (see {log})")
    return r


def check_strap(kit: Kit, xml: Path, metal: str, work: Path | None = None) -> StrapResult:
    """One metal: draw the strap, extract it with Magic, hold Rs against the XML's Rs."""
    sc = check_config(kit)
    layers = read_stackup(xml)
    if metal not in layers:
        raise ZapError(f"{xml}: no conductor layer '{metal}'")
    work = Path(work or build_dir(kit.name) / "stackup")
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"strap_{metal}.gds"
    draw_strap(kit, metal, float(sc["metals"][metal]["width"]), float(sc["squares"]), gds)
    ta, tb, squares = read_terminals(kit, metal, gds)
    r = magic_resistance(kit, metal, gds, ta, tb, work)
    return StrapResult(metal, squares, layers[metal]["rs"], r, float(sc["tolerance"]))


def check(kit: Kit, xml: Path, work: Path | None = None, metals=None) -> list[StrapResult]:
    """The agreement check on every metal of the kit's stackup_check section (or `metals`)."""
    sc = check_config(kit)
    return [check_strap(kit, xml, m, work) for m in (metals or sc["metals"])]


def print_table(kit: Kit, xml: Path, rows: list[StrapResult]) -> None:
    from rich.console import Console
    from rich.table import Table
    t = Table(title=f"{kit.name}: stackup {xml.relative_to(ROOT) if xml.is_relative_to(ROOT) else xml} vs Magic extraction")
    for col in ("metal", "squares", "Rs XML [Ohm/sq]", "R Magic [Ohm]", "Rs Magic [Ohm/sq]", "diff [%]", "result"):
        t.add_column(col, justify="left" if col in ("metal", "result") else "right")
    for r in rows:
        t.add_row(r.metal, f"{r.squares:g}", f"{r.rs_xml:.4f}", f"{r.r_magic:.4f}", f"{r.rs_magic:.4f}",
                  f"{r.diff:+.1f}", "PASS" if r.ok else f"FAIL (> {100 * r.tolerance:g} %)")
    Console(width=120).print(t)


def cli(args) -> int:
    failed = 0
    for name in args.kits:
        kit = load_kit(name)
        xml = write_stackup(kit)
        read_stackup(xml)
        rows = check(kit, xml)
        print_table(kit, xml, rows)
        failed += sum(not r.ok for r in rows)
    return 1 if failed else 0
