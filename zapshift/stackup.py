"""Stackup XML in the IHP openEMS workflow's layered schema: written from the kit data, read back
for strap sizing (Rs = 1 / (sigma * t)), and checked against Magic's extracted sheet resistance."""
import xml.etree.ElementTree as ET
from pathlib import Path

from . import ROOT, ZapError
from .kit import Kit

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


def _attr(el: ET.Element, key: str, path: Path, what: str, positive: bool = False) -> str | float:
    if key not in el.attrib:
        raise ZapError(f"{path}: <{el.tag} Name=\"{el.get('Name', '?')}\"> has no attribute '{key}' ({what})")
    v = el.attrib[key]
    if positive:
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
            sigma[name] = _attr(m, "Conductivity", path, "S/m", positive=True)
    out = {}
    for lay in layers.findall("Layer"):
        if _attr(lay, "Type", path, "layer type") != "conductor":
            continue
        name = _attr(lay, "Name", path, "layer name")
        zmin = _attr(lay, "Zmin", path, "um", positive=True)
        zmax = _attr(lay, "Zmax", path, "um", positive=True)
        mat = _attr(lay, "Material", path, "material")
        gds = _attr(lay, "Layer", path, "GDS layer")
        t = zmax - zmin
        if t <= 0:
            raise ZapError(f"{path}: <Layer Name=\"{name}\"> has non-positive thickness Zmax-Zmin = {t:g} um")
        if mat not in sigma:
            raise ZapError(f"{path}: <Layer Name=\"{name}\"> uses Material=\"{mat}\", not a conductor in <Materials>")
        if sigma[mat] <= 0:
            raise ZapError(f"{path}: <Material Name=\"{mat}\"> has non-positive Conductivity {sigma[mat]:g}")
        out[name] = {"layer": int(gds), "zmin": zmin, "zmax": zmax, "t": t, "sigma": sigma[mat],
                     "rs": 1.0 / (sigma[mat] * t * 1e-6)}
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
