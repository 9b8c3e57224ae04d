"""SG13G2 layout: generator checks read back from the GDS (no tools), then the sign-off and the
planted faults.

The sign-off part builds the three committed blocks, every planted fault (on cross_coupled), the
stress record (tests/cases/layout_sg13g2_stress.yaml) and four random records, then runs the kit's
full DRC deck, the guard-ring rule and the kit's LVS on them, three runs at a time, in one module
fixture."""
import math
import random
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from zapshift import ROOT, TOPOLOGIES, ZapError
from zapshift.hand import strap as hand_strap
from zapshift.kit import load_kit
from zapshift.layout import backend, build
from zapshift.netlist import (SHIFTER_ROLES, devices, load_record, netlist_path, snap_wf,
                              validate_record)

CASES = Path(__file__).parent / "cases"
TEST_DIR = ROOT / "build" / "sg13g2" / "_test"
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
          (125, 0), (126, 0), (133, 0), (134, 0)]      # Metal1 .. TopMetal2 with the vias between
METAL_ONLY = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def blocks(kit):
    """The three committed records, built once: {topology: (record, Built)}."""
    out = {}
    for t in TOPOLOGIES:
        rec = load_record(kit, t)
        out[t] = (rec, build(kit, t, outdir=TEST_DIR / "gen" / t, rec=rec))
    return out


def _read(gds: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _flat(ly, top, layer) -> db.Region:
    return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()


def metal_nets(gds: Path) -> tuple[db.Layout, dict]:
    """Connectivity of the metal stack (Metal1 .. TopMetal2 and the vias) with klayout.db, named by
    the 8/25 labels: {net name ('' if unlabelled, one key per net): {layer: Region}}."""
    ly, top = _read(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regs = {ld: l2n.make_layer(ly.layer(*ld), f"l{ld[0]}_{ld[1]}") for ld in METALS}
    lbl = l2n.make_text_layer(ly.layer(8, 25), "lbl")
    for ld in METALS:
        l2n.connect(regs[ld])
    for a, b in zip(METALS, METALS[1:]):
        l2n.connect(regs[a], regs[b])
    l2n.connect(regs[(8, 0)], lbl)
    l2n.extract_netlist()
    nets = {}
    ckt = l2n.netlist().circuit_by_name(top.name)
    for i, net in enumerate(ckt.each_net()):
        key = net.name or f"#{i}"
        nets[key] = {ld: l2n.shapes_of_net(net, regs[ld], True) for ld in METAL_ONLY}
    return ly, nets


# ------------------------------------------------------------------ generator, read back from the GDS

@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_block_cells_pins_boundaries(kit, blocks, topology):
    _, b = blocks[topology]
    ly, top = _read(b.gds)
    assert top.name == topology == b.cell
    names = {ly.cell(i.cell_index).name for i in top.each_inst()}
    assert names == {f"{topology}_shifter", f"{topology}_driver"} == {b.extra["cells"]["shifter"],
                                                                      b.extra["cells"]["driver"]}
    # areas are the drawn boundaries (prBoundary): the two cells tile the block rectangle
    pb = ly.layer(*kit["layers"]["prBoundary"])
    dbu2 = ly.dbu ** 2
    for part in ("shifter", "driver"):
        reg = db.Region(ly.cell(b.extra["cells"][part]).shapes(pb))
        assert reg.count() == 1 and reg.area() * dbu2 == pytest.approx(b.areas[part], abs=1e-6)
    a = b.areas
    assert a["block"] == pytest.approx(top.dbbox().area())
    assert a["shifter"] + a["driver"] == pytest.approx(a["block"], rel=1e-9)
    assert 0 < a["shifter"] < a["block"] and 0 < a["driver"] < a["block"]
    # pins: Metal1 + Metal1.pin + a label on 8/25, each label on its pin shape, in the top cell
    labels = {s.text.string: s.text.position() for s in top.shapes(ly.layer(8, 25)).each() if s.is_text()}
    assert set(labels) == {"IN", "OUT", "VDDL", "VDDH", "VSS"}
    pin = db.Region(top.shapes(ly.layer(8, 2)))
    m1 = _flat(ly, top, (8, 0))
    for net, pt in labels.items():
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        assert not (probe & pin).is_empty() and not (probe & m1).is_empty(), net


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_markers_one_shape_on_own_net_only(kit, blocks, topology):
    """Each terminal marker (layers 201+) is one polygon and, in plan view, overlaps metal of its
    own terminal's net and of no other net."""
    _, b = blocks[topology]
    ly, nets = metal_nets(b.gds)
    top = ly.top_cell()
    assert {"OUT", "VDDH", "VSS", "IN", "VDDL"} <= set(nets)
    for term, ld in kit["markers"].items():
        mk = _flat(ly, top, tuple(ld))
        assert mk.count() == 1, f"marker {term}: {mk.count()} polygons"
        touched = {name for name, regs in nets.items() for r in regs.values() if not (r & mk).is_empty()}
        assert touched == {term}, f"marker {term} overlaps metal of {sorted(touched)}"


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_out_strap_from_gds(kit, blocks, topology):
    """On the strap metal, the OUT net holds a rectangle at least the hand-analysis width wide,
    reaching from the drains of both output devices to the OUT pin shape."""
    _, b = blocks[topology]
    s = b.extra["strap"]
    hs = hand_strap(kit)
    assert s["metal"] == kit["strap_metal"] == hs["metal"] == "Metal1"
    ly, nets = metal_nets(b.gds)
    top = ly.top_cell()
    out = nets["OUT"][(8, 0)].merged()
    um = lambda v: int(round(v / ly.dbu))  # noqa: E731
    rect = db.Box(*(um(v) for v in s["rect"]))
    assert (db.Region(rect) - out).is_empty(), "strap rectangle is not all OUT Metal1"
    assert rect.width() * ly.dbu >= hs["width"] - 1e-9 and s["width"] == pytest.approx(rect.width() * ly.dbu)
    assert s["length"] == pytest.approx(rect.height() * ly.dbu)
    # the last stage's drain contacts: under OUT metal, NMOS outside the n-well, PMOS inside
    cont = db.Region(top.begin_shapes_rec(ly.layer(6, 0)))
    nw = _flat(ly, top, (31, 0))
    drains = cont.inside(out)
    dn, dp = drains.not_interacting(nw), drains.interacting(nw)
    assert dn.count() >= 1 and dp.count() >= 1
    # every drain stripe runs straight into the rectangle in OUT metal, from its contact nearest it
    for conts, side in ((dn, "n"), (dp, "p")):
        cols = {}
        for c in conts.each():
            cols.setdefault(c.bbox().left, []).append(c.bbox())
        assert len(cols) >= 1
        for x, cbs in cols.items():
            assert rect.left <= x and max(cb.right for cb in cbs) <= rect.right
            if side == "n":
                cb = max(cbs, key=lambda c: c.top)
                link = db.Box(cb.left, cb.top, cb.right, rect.bottom)
            else:
                cb = min(cbs, key=lambda c: c.bottom)
                link = db.Box(cb.left, rect.top, cb.right, cb.bottom)
            assert link.height() <= um(1.0) and (db.Region(link) - out).is_empty(), (side, x)
    # the OUT pin shape sits on the strap
    pins = db.Region(top.shapes(ly.layer(8, 2)))
    lab = [sh.text.position() for sh in top.shapes(ly.layer(8, 25)).each() if sh.is_text() and sh.text.string == "OUT"]
    pin = pins.interacting(db.Region(db.Box(lab[0].x - 1, lab[0].y - 1, lab[0].x + 1, lab[0].y + 1)))
    assert pin.count() == 1 and (pin - db.Region(rect)).is_empty()


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_cdl_is_the_simulated_netlist(kit, blocks, topology):
    """The CDL LVS compares against: every transistor of netlists/sg13g2/<topology>.spice with the
    same nodes, model, W, L and ng."""
    _, b = blocks[topology]
    spice = {}
    for ln in netlist_path("sg13g2", topology).read_text().splitlines():
        if ln.startswith("X"):
            f = ln.split()
            p = dict(kv.split("=") for kv in f[6:])
            spice[f[0][1:]] = (f[1:6], float(p["w"].rstrip("u")), float(p["l"].rstrip("u")), int(p["ng"]))
    cdl = {}
    for ln in b.extra["cdl"].read_text().splitlines():
        if ln.startswith("M"):
            f = ln.split()
            p = {k.lower(): v for k, v in (kv.split("=") for kv in f[6:])}
            cdl[f[0][1:]] = (f[1:6], float(p["w"].rstrip("u")), float(p["l"].rstrip("u")), int(p["ng"]))
    assert cdl == spice and len(cdl) >= 12


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_utilisation_from_gds(blocks, topology):
    """footprint = sum over transistors of their Activ bounding box; utilisation = / block area."""
    _, b = blocks[topology]
    ly, top = _read(b.gds)
    act = ly.layer(1, 0)
    foot, n = 0.0, 0
    for part in ("shifter", "driver"):
        for inst in ly.cell(b.extra["cells"][part]).each_inst():
            bb = db.Region(inst.cell.begin_shapes_rec(act)).bbox()
            assert not bb.empty()
            foot += bb.width() * bb.height() * ly.dbu ** 2
            n += 1
    assert n == len(devices(blocks[topology][0]))
    assert b.extra["footprint"] == pytest.approx(foot, rel=1e-9)
    assert b.extra["utilisation"] == pytest.approx(foot / b.areas["block"], rel=1e-9)
    assert 0.2 < b.extra["utilisation"] < 1


def test_layout_cli_prints_utilisation(capsys):
    from zapshift.__main__ import main
    assert main(["layout", "--kit", "sg13g2", "--topology", "wilson"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"wilson .* block +\d+\.\d um\^2 +footprint +\d+\.\d um\^2 +utilisation +\d+\.\d %", out), out


def test_pcell_mismatch_raises(kit):
    """A size the PCell would draw otherwise never becomes a clean-looking layout: 0.225 um LV
    fingers (odd 5 nm step below 0.30 um: the PCell drops them to another width or draws no
    contacts) and a width off the 5 nm grid raise ZapError."""
    rec = load_record(kit, "cross_coupled")
    for w in (0.225, 0.3333):
        bad = {**rec, "shifter": {**rec["shifter"], "MNI": {"w": w, "l": 0.13, "nf": 1}}}
        with pytest.raises(ZapError, match="MNI"):
            build(kit, "cross_coupled", outdir=TEST_DIR / "gen" / "bad", rec=bad)


def random_record(kit, r: random.Random, wmax: float = 10.0, nfs=(1, 1, 2, 3, 4, 6, 9, 13, 20)) -> dict:
    """A valid random record: any topology, 1-5 driver stages, nf 1..20, L from lmin to 4 lmin,
    dummy on or off, finger widths on the drawable grid (snap_wf)."""
    def dev(role):
        d = kit.device(role)
        nf = r.choice(nfs)
        wf = math.exp(r.uniform(math.log(d["wmin"]), math.log(min(wmax, d["wfmax"]))))
        l = round(d["lmin"] * r.choice([1, 1, 1, 1.5, 2.5, 4]) / 0.005) * 0.005
        return {"w": snap_wf(d, wf * nf, nf), "l": round(l, 3), "nf": nf}
    topo = r.choice(list(SHIFTER_ROLES))
    rec = {"kit": "sg13g2", "topology": topo, "dummy": r.random() < 0.5,
           "shifter": {n: dev(role) for n, role in SHIFTER_ROLES[topo].items()},
           "driver": [{"n": dev("hv_nmos"), "p": dev("hv_pmos")} for _ in range(r.randint(1, 5))]}
    return validate_record(kit, rec, Path("random"))


def test_any_record_builds_fast(kit):
    """The optimiser's area oracle: valid records lay out in about a second each (the first build
    also loads the PCell library)."""
    r = random.Random(7)
    times = []
    for i in range(25):
        rec = random_record(kit, r)
        b = build(kit, rec["topology"], outdir=TEST_DIR / "random" / str(i), rec=rec)
        times.append(b.seconds)
        assert b.areas["shifter"] + b.areas["driver"] == pytest.approx(b.areas["block"])
        assert 0 < b.extra["utilisation"] < 1 and b.extra["strap"]["width"] >= 5.28 - 1e-9
    assert max(times[1:]) < 1.0 and sorted(times)[len(times) // 2] < 0.5, times


def test_bad_fault_name(kit):
    with pytest.raises(ZapError, match="unknown layout fault"):
        build(kit, "cross_coupled", fault="nonsense", outdir=TEST_DIR / "gen" / "bad")


# ------------------------------------------------------------------ Magic reads the GDS (extraction)

def _magic_extract(kit, gds: Path, cell: str, d: Path) -> str:
    d.mkdir(parents=True, exist_ok=True)
    (d / "ex.tcl").write_text(f"gds read {gds}\nload {cell}\nflatten flat\nload flat\nextract all\n"
                              "ext2spice lvs\next2spice\nquit -noprompt\n")
    rc = kit.pdk / kit["tools"]["magicrc"]
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "ex.tcl"], cwd=d, env=kit.env(),
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120, check=False)
    return (d / "flat.spice").read_text()


@pytest.mark.skipif(shutil.which("magic") is None, reason="magic not on PATH")
@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_magic_reads_devices_and_pins(kit, blocks, topology):
    """Magic (the extraction step's reader) finds every finger as an sg13_lv/hv device of the
    drawn size, and the five pins as ports."""
    rec, b = blocks[topology]
    text = _magic_extract(kit, b.gds, b.cell, TEST_DIR / "magic" / topology)
    ports = set(re.search(r"^\.subckt flat (.*)$", text, re.M).group(1).split())
    assert ports == {"IN", "OUT", "VDDL", "VDDH", "VSS"}
    got = sorted((m.group(1), float(m.group(2)), float(m.group(3)))
                 for m in re.finditer(r"^X\S+ \S+ \S+ \S+ \S+ (sg13_\w+) .*w=([\d.]+)u l=([\d.]+)u", text, re.M))
    want = []
    for name, (role, d) in devices(rec).items():
        want += [(kit.device(role)["model"], round(d["w"] / d["nf"], 4), d["l"])] * d["nf"]
    assert [(m, round(w, 4), l) for m, w, l in got] == sorted(want)


# ------------------------------------------------------------------ sign-off and planted faults

LVS_FAULTS = ("short_out", "open_out", "wrong_width", "wrong_length", "vddh_vddl_short")


@pytest.fixture(scope="module")
def signoff(kit, blocks):
    """Build the faulted, stress and random blocks, then check everything, three runs at a time:
    {name: result}."""
    be = backend(kit)
    out = TEST_DIR / "signoff"
    rec = blocks["cross_coupled"][0]
    faulted = {f: build(kit, "cross_coupled", fault=f, outdir=out, rec=rec) for f in be.FAULTS}
    p = CASES / "layout_sg13g2_stress.yaml"
    stress_rec = validate_record(kit, yaml.safe_load(p.read_text()), p)
    stress = build(kit, stress_rec["topology"], outdir=out / "stress", rec=stress_rec)
    r = random.Random(20261216)
    rnd = []
    for i in range(4):
        rr = random_record(kit, r, wmax=2.5, nfs=(1, 1, 2, 3, 4, 6, 9))     # DRC time grows with size
        rnd.append((rr, build(kit, rr["topology"], outdir=out / f"random{i}", rec=rr)))
    jobs = {}
    for t, (tr, tb) in blocks.items():
        jobs[f"drc:{t}"] = lambda tb=tb: be.drc(kit, tb)
        jobs[f"lvs:{t}"] = lambda tb=tb, tr=tr: be.lvs(kit, tb, tr)
    for f in LVS_FAULTS:
        jobs[f] = lambda f=f: be.lvs(kit, faulted[f], rec)
    jobs["well_spacing"] = lambda: be.drc(kit, faulted["well_spacing"])
    g = faulted["guard_ring_gap"]
    jobs["guard_ring_gap"] = lambda: be.guard_ring(kit, g.gds, g.cell, out / "guard_ring_gap_rule")
    jobs["stress_drc"] = lambda: be.drc(kit, stress)
    jobs["stress_lvs"] = lambda: be.lvs(kit, stress, stress_rec)
    for i, (rr, rb) in enumerate(rnd):
        jobs[f"random{i}"] = lambda rr=rr, rb=rb: (rr, be.drc(kit, rb), be.lvs(kit, rb, rr))
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _drc_clean(checks):
    kit_deck, guard = checks
    assert kit_deck.clean and not kit_deck.counts, kit_deck.counts
    assert guard.clean and not guard.counts, guard.counts
    return kit_deck


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_committed_block_is_clean(blocks, signoff, topology):
    kit_deck = _drc_clean(signoff[f"drc:{topology}"])
    # the extra rules ran too: the thick-oxide, well and latch-up rules that --disable_extra_rules
    # drops are categories of the report database
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(kit_deck.log))
    cats = {c.name() for c in r.each_category()}
    assert {"TGO.a", "TGO.e", "NW.c1", "NW.d1", "NW.e1", "NW.b1", "LU.a", "V1.c1", "M1.e"} <= cats
    lvs = signoff[f"lvs:{topology}"]
    assert lvs.clean, (lvs.detail, lvs.counts)
    assert lvs.counts["devices matched"] == len(devices(blocks[topology][0]))
    assert lvs.counts["pins unmatched"] == 0 and lvs.counts["device size mismatches"] == 0


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_fault_fails_lvs(signoff, fault, fault_table):
    c = signoff[fault]
    fault_table("sg13g2", fault, not c.clean and "don't match" in c.detail, c.detail[:120])
    assert not c.clean and "don't match" in c.detail, (c.detail, c.counts)
    if fault in ("wrong_width", "wrong_length"):        # caught on the size of the very device
        assert c.counts["device size mismatches"] == 1 and "size: MN1 W" in c.detail
        lay_w, sch_w, lay_l, sch_l = map(float, re.search(r"MN1 W ([\d.]+)/([\d.]+) L ([\d.]+)/([\d.]+)",
                                                          c.detail).groups())
        assert (lay_w < sch_w and lay_l == sch_l) if fault == "wrong_width" else (lay_l > sch_l and lay_w == sch_w)
    else:
        assert c.counts["nets unmatched"] > 0


def test_fault_well_spacing_fails_kit_drc(signoff, fault_table):
    kit_deck, guard = signoff["well_spacing"]
    fault_table("sg13g2", "well_spacing", not kit_deck.clean, str(kit_deck.counts))
    assert not kit_deck.clean and any(k.startswith("NW.b") for k in kit_deck.counts), kit_deck.counts
    assert guard.counts.get("GR.c", 0) > 0


def test_fault_guard_ring_gap_fails_rule(signoff, fault_table):
    c = signoff["guard_ring_gap"]
    fault_table("sg13g2", "guard_ring_gap", not c.clean, str(c.counts))
    assert not c.clean and c.counts.get("GR.a", 0) > 0, c.counts


def test_stress_record_is_clean(signoff):
    _drc_clean(signoff["stress_drc"])
    assert signoff["stress_lvs"].clean, (signoff["stress_lvs"].detail, signoff["stress_lvs"].counts)


@pytest.mark.parametrize("i", range(4))
def test_random_record_is_clean(signoff, i):
    rec, checks, lvs = signoff[f"random{i}"]
    _drc_clean(checks)
    assert lvs.clean, (rec, lvs.detail, lvs.counts)
