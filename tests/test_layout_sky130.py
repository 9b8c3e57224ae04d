"""SKY130 layout: the block built from a sizing record is clean in Magic drc(full), the KLayout
deck, the guard-ring rule and netgen LVS; each planted fault is caught by the check meant for it.

Builds run once per session, in parallel (each is a Magic/netgen/KLayout subprocess)."""
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zapshift import build_dir
from zapshift.kit import load_kit
from zapshift.layout import backend, build
from zapshift.netlist import load_record, validate_record

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                                reason="SKY130 layout needs magic, netgen and klayout on PATH")

TOPO = "cross_coupled"
NARROW = Path(__file__).parent / "cases" / "layout_sky130_narrow.yaml"
FAULTS = ("short_out", "well_spacing", "wrong_width")


def _other_record(kit):
    """A record unlike the committed one: 2 driver stages, no dummy, multi-finger LV devices."""
    rec = load_record(kit, TOPO)
    rec = {**rec, "dummy": False, "source": "test"}
    rec["shifter"] = {**rec["shifter"], "MNI": {"w": 1.2, "l": 0.15, "nf": 2},
                      "MPI": {"w": 2.4, "l": 0.15, "nf": 3}, "MN1": {"w": 4.0, "l": 0.5, "nf": 2}}
    rec["driver"] = [{"n": {"w": 2.0, "l": 0.5, "nf": 2}, "p": {"w": 5.0, "l": 0.5, "nf": 2}},
                     {"n": {"w": 12.0, "l": 0.5, "nf": 3}, "p": {"w": 30.0, "l": 0.5, "nf": 6}}]
    return validate_record(kit, rec, build_dir("sky130", "_test") / "other.yaml")


@pytest.fixture(scope="session")
def sky():
    kit = load_kit("sky130")
    be = backend(kit)
    rec = load_record(kit, TOPO)
    other = _other_record(kit)
    root = build_dir("sky130", "_test")

    def clean():
        b = build(kit, TOPO, outdir=root / "clean", rec=rec)
        return b, be.drc(kit, b), be.lvs(kit, b, rec)

    def fault(name):
        b = build(kit, TOPO, fault=name, outdir=root / name, rec=rec)
        return b, (be.drc(kit, b) if name == "well_spacing" else None), \
            (be.lvs(kit, b, rec) if name != "well_spacing" else None)

    def other_rec():
        b = build(kit, TOPO, outdir=root / "other", rec=other)
        return b, be.drc(kit, b), be.lvs(kit, b, other)

    narrow = load_record(kit, "split_input", NARROW)

    def narrow_rec():
        b = build(kit, "split_input", outdir=root / "narrow", rec=narrow)
        return b, be.drc(kit, b), be.lvs(kit, b, narrow), narrow

    with ThreadPoolExecutor(2) as ex:
        jobs = {"clean": ex.submit(clean), "other": ex.submit(other_rec), "narrow": ex.submit(narrow_rec)}
        jobs.update({f: ex.submit(fault, f) for f in FAULTS})
        return {"kit": kit, "be": be, **{k: j.result() for k, j in jobs.items()}}


def test_unfaulted_block_is_drc_clean(sky):
    _, checks, _ = sky["clean"]
    assert [c.tool.split()[0] for c in checks] == ["Magic", "KLayout", "guard-ring"]
    for c in checks:
        assert c.clean, f"{c.tool}: {c.counts}"
        assert c.counts == {}


def test_unfaulted_block_matches_lvs(sky):
    _, _, lvs = sky["clean"]
    assert lvs.clean, lvs.counts
    assert "Circuits match uniquely." in lvs.log.read_text()
    assert "Property errors" not in lvs.log.read_text()


def test_other_record_is_clean(sky):
    """Generation follows the record: other stage count, fingers and no dummy still sign off."""
    b, checks, lvs = sky["other"]
    for c in checks + [lvs]:
        assert c.clean, f"{c.tool}: {c.counts}"
    text = (b.outdir / f"{TOPO}_layout.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in text and "g5v0d10v5" in text


def test_narrow_devices_with_internal_source_and_drain(sky):
    """Minimum finger width, source and drain both on internal nets (nf = 1 and nf = 2): both straps
    fit, the block is DRC clean and LVS matches with no property errors."""
    from zapshift.netlist import devices
    b, checks, lvs, rec = sky["narrow"]
    kit = sky["kit"]
    both = {n: d for n, (role, d) in devices(rec).items()
            if n in ("MP3", "MP4") and d["w"] / d["nf"] == kit.device(role)["wmin"]}
    assert sorted(d["nf"] for d in both.values()) == [1, 2]
    for c in checks + [lvs]:
        assert c.clean, f"{c.tool}: {c.counts}"
    report = lvs.log.read_text()
    assert "Circuits match uniquely." in report and "Property errors" not in report


def test_fault_short_out_fails_lvs(sky):
    _, _, lvs = sky["short_out"]
    assert not lvs.clean
    assert "no unique match" in lvs.counts
    assert any(k.startswith("nets:") for k in lvs.counts)     # OUT merged into VSS: one net fewer


def test_fault_well_spacing_fails_drc(sky):
    _, checks, _ = sky["well_spacing"]
    magic = checks[0]
    assert not magic.clean
    assert any("nwell.8" in rule and "LV" in rule for rule in magic.counts), magic.counts


def test_fault_wrong_width_is_a_property_error(sky):
    _, _, lvs = sky["wrong_width"]
    assert not lvs.clean
    assert "Property errors were found" in lvs.log.read_text()
    assert any(k.startswith("property w") for k in lvs.counts), lvs.counts


def test_areas_are_the_drawn_bounding_boxes(sky):
    import klayout.db as kdb
    b, _, _ = sky["clean"]
    ly = kdb.Layout()
    ly.read(str(b.gds))
    for key, cell in b.extra["cells"].items():
        bb = ly.cell(cell).dbbox()
        assert b.areas[key] == pytest.approx(bb.width() * bb.height(), abs=0.01)
    assert b.areas["block"] > b.areas["shifter"] + b.areas["driver"] * 0.9


def test_driver_terminal_markers(sky):
    """One marker polygon per terminal (layers 201+), over the driver output stage, inside the driver."""
    import klayout.db as kdb
    b, _, _ = sky["clean"]
    kit = sky["kit"]
    ly = kdb.Layout()
    ly.read(str(b.gds))
    top = ly.cell(b.cell)
    inst = [i for i in top.each_inst() if i.cell.name == b.extra["cells"]["driver"]][0]
    dbox = inst.dbbox()
    for term, (layer, dt) in kit["markers"].items():
        shapes = list(top.shapes(ly.layer(layer, dt)).each())
        assert len(shapes) == 1, term
        assert dbox.contains(shapes[0].dbbox().center()), term


def test_guard_ring_rule_fails_without_the_island_ring(sky, tmp_path):
    """The project rule itself: drop the p-taps around the LV island and it must fail."""
    import klayout.db as kdb
    from zapshift.layout.sky130_guard import guard_ring_counts
    b, _, _ = sky["clean"]
    kit = sky["kit"]
    ly = kdb.Layout()
    ly.read(str(b.gds))
    sh = ly.cell(b.extra["cells"]["shifter"])
    tap = ly.layer(*kit["layers"]["tap"])
    sh.shapes(tap).clear()                    # the island ring is drawn in the shifter cell itself
    out = build_dir("sky130", "_test") / "no_ring.gds"
    ly.write(str(out))
    counts = guard_ring_counts(kit, out, b.cell)
    assert counts and any("LV n-well" in k for k in counts)
    assert guard_ring_counts(kit, b.gds, b.cell) == {}
