"""Stackup XML: writer, reader, its errors, and the agreement check with Magic's extraction
(including the planted fault: a wrong Metal1 thickness must fail the check)."""
import shutil
import xml.etree.ElementTree as ET

import pytest

from zapshift import KITS, ZapError
from zapshift.kit import load_kit
from zapshift.stackup import (check, read_stackup, read_terminals, draw_strap, sheet_resistance,
                              stackup_path, write_stackup)

from .conftest import CASES

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic not on PATH")


@pytest.mark.parametrize("kit_name", KITS)
def test_written_xml_reads_back_the_kit_sheet_resistance(kit_name, tmp_path):
    kit = load_kit(kit_name)
    layers = read_stackup(write_stackup(kit, tmp_path / "s.xml"))
    assert set(layers) == set(kit["stackup"]["conductors"])
    for name, lay in layers.items():
        gds, zmin, zmax = kit["stackup"]["conductors"][name]
        assert lay["layer"] == gds
        assert lay["t"] == pytest.approx(zmax - zmin)
        assert lay["rs"] == pytest.approx(1.0 / (lay["sigma"] * lay["t"] * 1e-6))
        assert lay["rs"] == pytest.approx(kit["metals"][name]["rs"], rel=1e-4)


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_xml_is_what_the_writer_writes(kit_name, tmp_path):
    kit = load_kit(kit_name)
    path = stackup_path(kit)
    assert path.is_file(), f"{path} is a committed source: run python -m zapshift stackup"
    assert path.read_text() == write_stackup(kit, tmp_path / "fresh.xml").read_text()
    root = ET.parse(path).getroot()
    assert root.tag == "Stackup" and root.get("schemaVersion") == "2.0"
    assert root.find("ELayers").get("LengthUnit") == "um"
    for m in root.iter("Material"):
        assert {"Name", "Type", "Permittivity", "DielectricLossTangent", "Conductivity"} <= set(m.attrib)
    for lay in root.iter("Layer"):
        assert {"Name", "Type", "Zmin", "Zmax", "Material", "Layer"} <= set(lay.attrib)


def test_hand_analysis_reads_rs_from_the_xml():
    kit = load_kit("sg13g2")
    metal = kit["strap_metal"]
    rs, source = sheet_resistance(kit, metal)
    assert source.endswith("stackup/sg13g2.xml")
    assert rs == pytest.approx(read_stackup(stackup_path(kit))[metal]["rs"])


@pytest.mark.parametrize("case, words", [
    ("stackup_malformed.xml", ["malformed XML"]),
    ("stackup_no_conductivity.xml", ["<Material", "Metal1", "Conductivity"]),
    ("stackup_no_zmax.xml", ["<Layer", "Metal1", "Zmax"]),
    ("stackup_zero_thickness.xml", ["<Layer", "Metal1", "non-positive thickness"]),
    ("stackup_negative_conductivity.xml", ["<Material", "Metal1", "non-positive Conductivity"]),
    ("stackup_bad_number.xml", ["<Layer", "Metal1", "Zmax", "not a number"]),
])
def test_bad_xml_stops_with_one_clear_message(case, words):
    with pytest.raises(ZapError) as e:
        read_stackup(CASES / case)
    msg = str(e.value)
    assert case in msg
    for w in words:
        assert w in msg


def test_terminals_come_from_the_gds_markers(tmp_path):
    kit = load_kit("sg13g2")
    gds = tmp_path / "s.gds"
    draw_strap(kit, "Metal1", 0.5, 13, gds)
    a, b, squares = read_terminals(kit, "Metal1", gds)
    assert (a.name, b.name) == tuple(kit["markers"])[:2]
    assert squares == pytest.approx(13)
    assert abs(b.x - a.x) == pytest.approx(6.5)


def _with_thickness(src, dst, metal, t):
    root = ET.parse(src).getroot()
    lay = next(x for x in root.iter("Layer") if x.get("Name") == metal)
    lay.set("Zmax", f"{float(lay.get('Zmin')) + t:.4f}")
    ET.ElementTree(root).write(dst)
    return dst


@needs_magic
@pytest.mark.parametrize("kit_name,first,top", [("sg13g2", "Metal1", "TopMetal2"), ("sky130", "met1", "met5")])
def test_agreement_check_passes_on_the_xml_and_fails_on_a_wrong_thickness(tmp_path, kit_name, first, top, fault_table):
    kit = load_kit(kit_name)
    good = write_stackup(kit, tmp_path / "good.xml")
    rows = {r.metal: r for r in check(kit, good, tmp_path / "good")}
    assert set(rows) == {first, top}
    for r in rows.values():
        assert r.ok, f"{r.metal}: Rs XML {r.rs_xml:.4f} vs Magic {r.rs_magic:.4f} ({r.diff:+.1f} %)"
        assert r.r_magic > 0
    # planted fault: the first metal drawn thicker in the XML than the process gives
    t0 = read_stackup(good)[first]["t"]
    bad = _with_thickness(good, tmp_path / "bad.xml", first, t0 * 1.43)
    bad_rows = {r.metal: r for r in check(kit, bad, tmp_path / "bad")}
    fault_table(kit_name, "metal1_thickness", not bad_rows[first].ok,
                f"{first} Rs XML {bad_rows[first].rs_xml:.4f} vs Magic {bad_rows[first].rs_magic:.4f}")
    assert not bad_rows[first].ok
    assert bad_rows[first].r_magic == pytest.approx(rows[first].r_magic)   # Magic unchanged
    assert bad_rows[first].rs_xml < rows[first].rs_xml
    assert bad_rows[top].ok


@needs_magic
def test_cli_exits_nonzero_on_a_fail(tmp_path, monkeypatch):
    import zapshift.stackup as st
    kit = load_kit("sg13g2")
    bad = _with_thickness(write_stackup(kit, tmp_path / "s.xml"), tmp_path / "bad.xml", "TopMetal2", 6.0)
    monkeypatch.setattr(st, "write_stackup", lambda k: bad)
    monkeypatch.setattr(st, "build_dir", lambda *a: tmp_path)

    class Args:
        kits = ["sg13g2"]
        quiet = True
    assert st.cli(Args) == 1
