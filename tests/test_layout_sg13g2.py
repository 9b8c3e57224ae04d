"""SG13G2 layout: generator checks without tools, then the sign-off and the planted faults.

The slow part builds cross_coupled once unfaulted, once per planted fault, once with an opened guard
ring and once from a stress record (tests/cases/layout_sg13g2_stress.yaml), and runs the kit's full
DRC deck, the guard-ring rule and the kit's LVS on them, two runs at a time."""
import random
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from zapshift import ROOT, ZapError
from zapshift.kit import load_kit
from zapshift.layout import backend, build
from zapshift.layout import sg13g2_geom as G
from zapshift.netlist import SHIFTER_ROLES, load_record, validate_record

CASES = Path(__file__).parent / "cases"
TEST_DIR = ROOT / "build" / "sg13g2" / "_test"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


def _top_cells(gds: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


# ------------------------------------------------------------------ generator, no tools

@pytest.mark.parametrize("topology", ["cross_coupled", "wilson", "split_input"])
def test_block_cells_pins_markers(kit, topology):
    b = build(kit, topology, outdir=TEST_DIR / "gen" / topology)
    ly, top = _top_cells(b.gds)
    assert top.name == topology
    names = {ly.cell(i.cell_index).name for i in top.each_inst()}
    assert names == {f"{topology}_shifter", f"{topology}_driver"}
    a = b.areas
    assert 0 < a["shifter"] < a["block"] and 0 < a["driver"] < a["block"]
    assert a["block"] == pytest.approx(top.dbbox().area())
    # pins: Metal1 + Metal1.pin + a label on 8/25, each label on its pin shape
    labels = {s.text.string: s.text.position() for s in top.shapes(ly.layer(8, 25)).each() if s.is_text()}
    assert set(labels) == {"IN", "OUT", "VDDL", "VDDH", "VSS"}
    pin = db.Region(top.shapes(ly.layer(8, 2)))
    m1 = db.Region(top.begin_shapes_rec(ly.layer(8, 0)))
    for net, pt in labels.items():
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        assert not (probe & pin).is_empty() and not (probe & m1).is_empty(), net
    # driver output terminal markers, one layer each, on Metal1 of the driver cell
    drv = ly.cell(f"{topology}_driver")
    dm1 = db.Region(drv.begin_shapes_rec(ly.layer(8, 0)))
    for term, (layer, dt) in kit["markers"].items():
        mk = db.Region(drv.shapes(ly.layer(layer, dt)))
        assert not mk.is_empty(), term
        assert (mk - dm1).is_empty(), f"marker {term} not on the driver's Metal1"


def test_cdl_from_record(kit):
    rec = load_record(kit, "split_input")
    b = build(kit, "split_input", outdir=TEST_DIR / "gen" / "split_input", rec=rec)
    lines = [ln.split() for ln in b.extra["cdl"].read_text().splitlines() if ln.startswith("M")]
    from zapshift.netlist import devices
    devs = devices(rec)
    assert sorted(ln[0][1:] for ln in lines) == sorted(devs)
    for ln in lines:
        role, d = devs[ln[0][1:]]
        w = float(ln[6].split("=")[1].rstrip("u"))
        assert ln[5] == kit.device(role)["model"]
        assert abs(w - d["w"]) <= d["nf"] * 0.01 + 1e-9          # drawn: w/nf on the grid, x nf
        assert w <= d["w"] + 1e-9


def test_dogbone_widths_get_contacts():
    # the kit PCells draw no contacts below 0.30 um on an odd 5 nm step: the generator avoids them
    assert G.drawn_wf(0.43, 2, 5) == 210
    assert G.drawn_wf(0.3, 1, 5) == 300 and G.drawn_wf(0.305, 1, 5) == 305
    assert G.drawn_wf(10.84, 3, 5) == 3610


def _random_record(kit, r: random.Random) -> dict:
    def dev(role):
        d = kit.device(role)
        nf = r.choice([1, 1, 2, 3, 5, 8, 13])
        wf = r.uniform(d["wmin"], 8.0)
        return {"w": round(wf * nf, 3), "l": r.choice([d["lmin"], round(2.5 * d["lmin"], 3)]), "nf": nf}
    topo = r.choice(list(SHIFTER_ROLES))
    rec = {"kit": "sg13g2", "topology": topo, "dummy": r.random() < 0.5,
           "shifter": {n: dev(role) for n, role in SHIFTER_ROLES[topo].items()},
           "driver": [{"n": dev("hv_nmos"), "p": dev("hv_pmos")} for _ in range(r.randint(1, 6))]}
    return validate_record(kit, rec, Path("random"))


def test_any_record_builds_fast(kit):
    """The optimiser's area oracle: any valid record lays out, in well under a second each."""
    r = random.Random(7)
    for i in range(25):
        rec = _random_record(kit, r)
        b = build(kit, rec["topology"], outdir=TEST_DIR / "random" / str(i), rec=rec)
        assert b.seconds < 3.0
        assert b.areas["block"] >= b.areas["shifter"] + b.areas["driver"] - 1e-6


def test_bad_fault_name(kit):
    with pytest.raises(ZapError):
        build(kit, "cross_coupled", fault="nonsense", outdir=TEST_DIR / "gen" / "bad")


# ------------------------------------------------------------------ sign-off and planted faults

def _open_ring(src: Path, dst: Path, cell: str) -> Path:
    """A copy of the block with a gap cut into the guard ring's left side (Activ, pSD, M1)."""
    ly = db.Layout()
    ly.read(str(src))
    sh = ly.cell(f"{cell}_shifter")
    box = sh.bbox()
    gap = db.Region(db.Box(box.left - 100, box.center().y - 300, box.left + 1000, box.center().y + 300))
    for layer in ((1, 0), (14, 0), (8, 0), (6, 0)):
        li = ly.layer(*layer)
        reg = db.Region(sh.shapes(li)) - gap
        sh.shapes(li).clear()
        sh.shapes(li).insert(reg)
    ly.write(str(dst))
    return dst


@pytest.fixture(scope="module")
def signoff(kit):
    """Build once, check in parallel (2 at a time): {name: result}."""
    be = backend(kit)
    rec = load_record(kit, "cross_coupled")
    out = TEST_DIR / "signoff"
    b = {f: build(kit, "cross_coupled", fault=f, outdir=out, rec=rec)
         for f in (None, "short_out", "well_spacing", "wrong_width")}
    stress_rec = validate_record(kit, __import__("yaml").safe_load((CASES / "layout_sg13g2_stress.yaml").read_text()),
                                 CASES / "layout_sg13g2_stress.yaml")
    stress = build(kit, stress_rec["topology"], outdir=out / "stress", rec=stress_rec)
    opened = _open_ring(b[None].gds, out / "open_ring.gds", "cross_coupled")
    jobs = {
        "drc": lambda: be.drc(kit, b[None]),
        "lvs": lambda: be.lvs(kit, b[None], rec),
        "short_out": lambda: be.lvs(kit, b["short_out"], rec),
        "wrong_width": lambda: be.lvs(kit, b["wrong_width"], rec),
        "well_spacing": lambda: be.drc(kit, b["well_spacing"]),
        "open_ring": lambda: be.guard_ring(kit, opened, "cross_coupled", out / "open_ring_drc"),
        "stress_drc": lambda: be.drc(kit, stress),
        "stress_lvs": lambda: be.lvs(kit, stress, stress_rec),
    }
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_unfaulted_block_is_clean(signoff):
    kit_deck, guard = signoff["drc"]
    assert kit_deck.clean and not kit_deck.counts, kit_deck.counts
    # the extra rules ran too: the thick-oxide, well and latch-up rules that --disable_extra_rules
    # drops are categories of the report database
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(kit_deck.log))
    cats = {c.name() for c in r.each_category()}
    assert {"TGO.a", "TGO.e", "NW.c1", "NW.d1", "NW.e1", "NW.b1", "LU.a"} <= cats
    assert guard.clean and not guard.counts, guard.counts
    lvs = signoff["lvs"]
    assert lvs.clean, (lvs.detail, lvs.counts)
    assert lvs.counts["devices matched"] == 14 and lvs.counts["pins unmatched"] == 0


def test_fault_short_out_fails_lvs(signoff):
    c = signoff["short_out"]
    assert not c.clean
    assert "don't match" in c.detail
    assert c.counts["nets unmatched"] > 0


def test_fault_wrong_width_fails_lvs_on_size(signoff):
    c = signoff["wrong_width"]
    assert not c.clean
    assert c.counts["device size mismatches"] == 1
    assert "size: MN1 W" in c.detail


def test_fault_well_spacing_fails_drc(signoff):
    kit_deck, guard = signoff["well_spacing"]
    assert not (kit_deck.clean and guard.clean)
    assert guard.counts.get("GR.c", 0) > 0          # HV region closer than NW.b1 to the core well


def test_open_guard_ring_fails_rule(signoff):
    c = signoff["open_ring"]
    assert not c.clean and c.counts.get("GR.a", 0) > 0


def test_stress_record_is_clean(signoff):
    kit_deck, guard = signoff["stress_drc"]
    assert kit_deck.clean, kit_deck.counts
    assert guard.clean, guard.counts
    assert signoff["stress_lvs"].clean, (signoff["stress_lvs"].detail, signoff["stress_lvs"].counts)
