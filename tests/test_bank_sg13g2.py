"""SG13G2 bank (issue 15): four channels of one block in one cell, the four LV islands inside ONE
shared guard ring. Generator checks read back from the GDS, the bank netlist template, the area
against 4 x the single block, then the sign-off (kit DRC deck, guard-ring rule, kit LVS against the
bank netlist) of a plain bank, an enable bank and a random record's bank, and the planted fault
island_outside, three runs at a time in one module fixture."""
import random
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from zapshift import ROOT, ZapError
from zapshift.kit import load_kit
from zapshift.layout import backend
from zapshift.layout.sg13g2_bank import bank_area, bank_netlist, bank_pins
from zapshift.netlist import BLOCK_PINS, devices, load_record

from .test_layout_sg13g2 import _magic_extract, metal_nets, random_record

TEST_DIR = ROOT / "build" / "sg13g2" / "_test_bank"
BANKS = ["cross_coupled", "wilson_en"]          # a plain block and an enable block
SHARED = ["VDDL", "VDDH", "VSS"]


def expected_pins(topology: str, n: int = 4) -> list:
    own = [p for p in BLOCK_PINS[topology] if p not in SHARED]
    return [f"{p}{k}" for p in own for k in range(n)] + SHARED


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def be(kit):
    return backend(kit)


@pytest.fixture(scope="module")
def banks(kit, be):
    """{topology: (record, Built)} for the committed records of BANKS."""
    out = {}
    for t in BANKS:
        rec = load_record(kit, t)
        out[t] = (rec, be.build_bank(kit, rec, TEST_DIR / t))
    return out


@pytest.fixture(scope="module")
def faulted(kit, be, banks):
    rec = banks["cross_coupled"][0]
    return be.build_bank(kit, rec, TEST_DIR / "fault", fault="island_outside")


@pytest.fixture(scope="module")
def signoff(kit, be, banks, faulted):
    rr = random_record(kit, random.Random(1515), wmax=2.5, nfs=(1, 1, 2, 3, 4))
    rb = be.build_bank(kit, rr, TEST_DIR / "random")
    jobs = {}
    for t, (rec, b) in list(banks.items()) + [("random", (rr, rb))]:
        jobs[f"drc:{t}"] = lambda b=b: be.drc(kit, b)
        jobs[f"lvs:{t}"] = lambda b=b, rec=rec: be.lvs(kit, b, rec)
    jobs["fault"] = lambda: be.guard_ring(kit, faulted.gds, faulted.cell, TEST_DIR / "fault" / "rule")
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    res["random_rec"] = rr
    return res


def _read(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _flat(ly, top, layer) -> db.Region:
    return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


# ------------------------------------------------------------------ generator, read back from the GDS

@pytest.mark.parametrize("topology", BANKS)
def test_bank_cells_and_pins(kit, banks, topology):
    """One top cell bank_<topology> holding four instances of one channel cell; the pins (labels on
    8/25 over Metal1 + Metal1.pin) are IN0..IN3 (EN0..EN3) OUT0..OUT3 VDDL VDDH VSS, as listed in
    Built.extra['pins'] in that order."""
    rec, b = banks[topology]
    ly, top = _read(b.gds)
    assert top.name == b.cell == f"bank_{topology}"
    insts = list(top.each_inst())
    assert len(insts) == 4 and {ly.cell(i.cell_index).name for i in insts} == {f"bank_{topology}_ch"}
    assert len({str(i.trans) for i in insts}) == 4
    assert b.extra["pins"] == expected_pins(topology)
    labels = {s.text.string: s.text.position() for s in top.shapes(ly.layer(8, 25)).each() if s.is_text()}
    assert set(labels) == set(b.extra["pins"])
    pin = db.Region(top.shapes(ly.layer(8, 2)))
    m1 = _flat(ly, top, (8, 0))
    for net, pt in labels.items():
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        assert not (probe & pin).is_empty() and not (probe & m1).is_empty(), net
    # no labels below the top cell (the channel's nets are named by the bank only)
    for i in insts:
        assert not db.Region(ly.cell(i.cell_index).begin_shapes_rec(ly.layer(8, 25))).count()
    assert b.areas["block"] == pytest.approx(top.dbbox().area())
    assert b.areas["channel"] == pytest.approx(b.areas["block"] / 4)


@pytest.mark.parametrize("topology", BANKS)
def test_bank_markers_per_channel(kit, banks, topology):
    """Per channel one marker layer per driver output terminal (kits/sg13g2.yaml layout.bank.markers,
    201 and up, all different): one polygon each, over metal of its own net only (OUT<k>, VDDH, VSS)."""
    _, b = banks[topology]
    marks = kit["layout"]["bank"]["markers"]
    layers = [tuple(v) for v in marks.values()]
    assert len(set(layers)) == len(layers) and min(l for l, _ in layers) >= 201
    ly, nets = metal_nets(b.gds)
    top = ly.top_cell()
    assert set(b.extra["pins"]) <= set(nets)
    for k in range(4):
        for term in ("OUT", "VDDH", "VSS"):
            mk = _flat(ly, top, tuple(marks[f"{term}{k}"]))
            assert mk.count() == 1, (term, k, mk.count())
            touched = {n for n, regs in nets.items() for r in regs.values() if not (r & mk).is_empty()}
            assert touched == {f"OUT{k}" if term == "OUT" else term}, (term, k, touched)


@pytest.mark.parametrize("topology", BANKS)
def test_one_shared_ring_from_gds(kit, banks, topology):
    """Read back: the p+ guard ring (Activ in pSD, outside NWell and thick oxide) is one closed
    polygon with one hole; the hole holds all four core n-wells (the LV islands) and no thick
    oxide; the thick oxide (HV region) is one region round it."""
    _, b = banks[topology]
    ly, top = _read(b.gds)
    act, psd, nw, tgo = (_flat(ly, top, ld) for ld in ((1, 0), (14, 0), (31, 0), (44, 0)))
    lv = nw.not_interacting(tgo)
    assert lv.count() == 4
    ring = (act & psd).not_interacting(nw).not_interacting(tgo).merged()
    holes = lambda p: db.Region([db.Polygon(list(p.each_point_hole(h))) for h in range(p.holes())])  # noqa: E731
    holds = [p for p in ring.each() if p.holes() and not holes(p).interacting(lv).is_empty()]
    assert len(holds) == 1 and holds[0].holes() == 1
    hole = holes(holds[0])
    assert (lv - hole).is_empty()
    assert (hole & tgo).is_empty()
    assert tgo.count() == 1


def test_bank_netlist_template(kit):
    """templates/blocks/bank.spice.j2: subckt bank_<topology> with the bank's pins, X0..X3 of the
    block subckt, which is included once; SPICE for simulation, CDL for LVS; generic over kits."""
    for t in ("cross_coupled", "split_input_en"):
        rec = load_record(kit, t)
        text = bank_netlist(kit, rec)
        assert bank_pins(text, t) == expected_pins(t)
        assert len(re.findall(rf"^\.subckt {t} ", text, re.M | re.I)) == 1
        xs = re.findall(rf"^X(\d) (.*) {t}$", text, re.M)
        assert [int(k) for k, _ in xs] == [0, 1, 2, 3]
        for k, nodes in xs:
            want = [p if p in SHARED else f"{p}{k}" for p in BLOCK_PINS[t]]
            assert nodes.split() == want
        assert re.search(r"^XMN1 .* sg13_hv_nmos w=", text, re.M)
        cdl = bank_netlist(kit, rec, cdl=True)
        assert re.search(r"^MMN1 .* sg13_hv_nmos W=", cdl, re.M) and not re.search(r"^XMN1", cdl, re.M)
        assert bank_pins(cdl, t) == expected_pins(t)
    two = bank_netlist(kit, load_record(kit, "wilson"), channels=2)
    assert bank_pins(two, "wilson") == expected_pins("wilson", 2)
    sky = load_kit("sky130")
    text = render_sky = bank_netlist(sky, load_record(sky, "cross_coupled"))
    assert "sky130" in render_sky and bank_pins(text, "cross_coupled") == expected_pins("cross_coupled")


def test_bank_area_against_single_blocks(kit, banks):
    """bank_area: the bank against 4 x the block built alone from the same record (the shared ring,
    VSS bar and VDDH bars save area; the bank is never bigger)."""
    for t, (rec, b) in banks.items():
        a = bank_area(kit, rec, outdir=TEST_DIR / "area" / t, built=b)
        assert a["bank"] == pytest.approx(b.areas["block"]) and a["n_single"] == pytest.approx(4 * a["single"])
        assert a["saved"] == pytest.approx(a["n_single"] - a["bank"])
        assert 0.8 < a["ratio"] < 1.0 and a["saved"] > 0, a
        assert a["single"] == pytest.approx(b.extra["single"])


@pytest.mark.skipif(shutil.which("magic") is None, reason="magic not on PATH")
@pytest.mark.parametrize("topology", BANKS)
def test_bank_magic_ports_and_devices(kit, banks, topology):
    """Magic (the extraction step's reader) finds the bank's pins as ports and four channels' worth
    of fingers."""
    rec, b = banks[topology]
    text = _magic_extract(kit, b.gds, b.cell, TEST_DIR / "magic" / topology).replace("\n+", " ")
    ports = re.search(r"^\.subckt flat (.*)$", text, re.M).group(1).split()
    assert set(ports) == set(b.extra["pins"])
    fingers = len(re.findall(r"^X\S+ \S+ \S+ \S+ \S+ sg13_\w+ ", text, re.M))
    assert fingers == 4 * sum(d["nf"] for _, d in devices(rec).values())


def test_bank_builds_and_refuses_bad_requests(kit, be):
    rec = load_record(kit, "split_input")
    b = be.build_bank(kit, rec, TEST_DIR / "two", channels=2)
    assert b.extra["pins"] == expected_pins("split_input", 2)
    b4 = be.build_bank(kit, rec, TEST_DIR / "four")
    assert b4.areas["block"] > 1.9 * b.areas["block"]
    with pytest.raises(ZapError, match="channels"):
        be.build_bank(kit, rec, TEST_DIR / "three", channels=3)
    with pytest.raises(ZapError, match="unknown bank fault"):
        be.build_bank(kit, rec, TEST_DIR / "bad", fault="short_out")


# ------------------------------------------------------------------ sign-off and the planted fault

def _clean(checks):
    kit_deck, guard = checks
    assert kit_deck.clean and not kit_deck.counts, kit_deck.counts
    assert guard.clean and not guard.counts, guard.counts


@pytest.mark.parametrize("topology", BANKS + ["random"])
def test_bank_signs_off(banks, signoff, topology):
    """Full kit DRC deck 0, guard-ring rule 0 (one ring for all islands, GR.f included), LVS clean
    against the bank netlist with every device of the four channels matched."""
    _clean(signoff[f"drc:{topology}"])
    lvs = signoff[f"lvs:{topology}"]
    assert lvs.clean, (lvs.detail, lvs.counts)
    rec = signoff["random_rec"] if topology == "random" else banks[topology][0]
    assert lvs.counts["devices matched"] == 4 * len(devices(rec))
    assert lvs.counts["pins unmatched"] == 0 and lvs.counts["nets unmatched"] == 0


def test_bank_fault_island_outside_fails_rule(signoff, faulted, fault_table):
    """One channel's island in a guard ring of its own, outside the shared ring: GR.f (not every LV
    well in one ring) fires; each island is still ringed (GR.a quiet), so GR.f alone catches it."""
    c = signoff["fault"]
    fault_table("sg13g2", "island_outside", not c.clean, str(c.counts))
    assert not c.clean and c.counts.get("GR.f", 0) == 2, c.counts
    assert c.counts.get("GR.a", 0) == 0
