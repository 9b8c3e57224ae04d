"""SG13G2 layout: generator checks read back from the GDS (no tools), then the sign-off and the
planted faults.

Blocks: the three committed records, their enable variants (<topology>_en, pins IN EN OUT VDDL VDDH
VSS) and inverted records ('invert': true). The sign-off part builds them, every planted fault (on
cross_coupled and on cross_coupled_en), the stress records (tests/cases/layout_sg13g2_stress*.yaml)
and random records (plain and enable), then runs the kit's full DRC deck, the guard-ring rule and
the kit's LVS on them, three runs at a time, in one module fixture."""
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
from zapshift.layout.sg13g2_geom import parse_block
from zapshift.netlist import (BLOCK_PINS, SHIFTER_ROLES, devices, load_record, netlist_path, render_block,
                              snap_wf, validate_record)

CASES = Path(__file__).parent / "cases"
TEST_DIR = ROOT / "build" / "sg13g2" / "_test"
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
          (125, 0), (126, 0), (133, 0), (134, 0)]      # Metal1 .. TopMetal2 with the vias between
METAL_ONLY = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


EN = [f"{t}_en" for t in TOPOLOGIES]
INV = ["cross_coupled+inv", "split_input+inv", "wilson_en+inv"]     # record + 'invert: true'
VARIANTS = EN + INV
ALL = list(TOPOLOGIES) + VARIANTS


def topo_of(key: str) -> str:
    return key.split("+")[0]


@pytest.fixture(scope="module")
def blocks(kit):
    """The three committed records, built once: {topology: (record, Built)}."""
    out = {}
    for t in TOPOLOGIES:
        rec = load_record(kit, t)
        out[t] = (rec, build(kit, t, outdir=TEST_DIR / "gen" / t, rec=rec))
    return out


@pytest.fixture(scope="module")
def variants(kit):
    """The committed enable records and inverted records, built once: {key: (record, Built)}."""
    out = {}
    for key in VARIANTS:
        t = topo_of(key)
        rec = load_record(kit, t)
        if key.endswith("+inv"):
            rec = validate_record(kit, {**rec, "invert": True}, Path(key))
        out[key] = (rec, build(kit, t, outdir=TEST_DIR / "gen" / key.replace("+", "_"), rec=rec))
    return out


@pytest.fixture(scope="module")
def every(blocks, variants):
    return {**blocks, **variants}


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

@pytest.mark.parametrize("key", ALL)
def test_block_cells_pins_boundaries(kit, every, key):
    topology = topo_of(key)
    _, b = every[key]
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
    assert set(labels) == set(BLOCK_PINS[topology]) >= {"IN", "OUT", "VDDL", "VDDH", "VSS"}
    assert ("EN" in labels) == topology.endswith("_en")
    pin = db.Region(top.shapes(ly.layer(8, 2)))
    m1 = _flat(ly, top, (8, 0))
    for net, pt in labels.items():
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        assert not (probe & pin).is_empty() and not (probe & m1).is_empty(), net


@pytest.mark.parametrize("key", ALL)
def test_markers_one_shape_on_own_net_only(kit, every, key):
    """Each terminal marker (layers 201+) is one polygon and, in plan view, overlaps metal of its
    own terminal's net and of no other net."""
    _, b = every[key]
    ly, nets = metal_nets(b.gds)
    top = ly.top_cell()
    assert set(BLOCK_PINS[topo_of(key)]) <= set(nets)
    for term, ld in kit["markers"].items():
        mk = _flat(ly, top, tuple(ld))
        assert mk.count() == 1, f"marker {term}: {mk.count()} polygons"
        touched = {name for name, regs in nets.items() for r in regs.values() if not (r & mk).is_empty()}
        assert touched == {term}, f"marker {term} overlaps metal of {sorted(touched)}"


@pytest.mark.parametrize("key", ALL)
def test_out_strap_from_gds(kit, every, key):
    """On the strap metal, the OUT net holds a rectangle at least the hand-analysis width wide,
    reaching from the drains of both output devices to the OUT pin shape."""
    _, b = every[key]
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


def _cdl_devices(path: Path) -> dict:
    cdl = {}
    for ln in path.read_text().splitlines():
        if ln.startswith("M"):
            f = ln.split()
            p = {k.lower(): v for k, v in (kv.split("=") for kv in f[6:])}
            cdl[f[0][1:]] = (f[1:6], float(p["w"].rstrip("u")), float(p["l"].rstrip("u")), int(p["ng"]))
    return cdl


@pytest.mark.parametrize("key", ALL)
def test_cdl_is_the_simulated_netlist(kit, every, key):
    """The CDL LVS compares against: every transistor of netlists/sg13g2/<topology>.spice (of the
    rendered record for an inverted one) with the same nodes, model, W, L and ng."""
    rec, b = every[key]
    topology = topo_of(key)
    text = render_block(kit, rec) if rec.get("invert") else netlist_path("sg13g2", topology).read_text()
    spice = {}
    for ln in text.splitlines():
        if ln.startswith("X"):
            f = ln.split()
            p = dict(kv.split("=") for kv in f[6:])
            spice[f[0][1:]] = (f[1:6], float(p["w"].rstrip("u")), float(p["l"].rstrip("u")), int(p["ng"]))
    cdl = _cdl_devices(b.extra["cdl"])
    assert cdl == spice and len(cdl) >= 12
    if topology.endswith("_en"):                 # the enable gate: six LV devices on IN, EN, A, NA, AB
        lv = {n: v for n, v in cdl.items() if "_lv_" in v[0][4]}
        assert set(lv) == {"MNA1", "MNA2", "MPA1", "MPA2", "MNI", "MPI"}
        assert {n for v in lv.values() for n in v[0][:3]} >= {"IN", "EN", "A", "NA", "AB"}


@pytest.mark.parametrize("key", INV)
def test_inverted_block_taps_the_other_node(kit, every, key):
    """An inverted record's layout is drawn from its own netlist: the first driver stage's gate
    (and the dummy's) sit on the other shifter node than in the non-inverted block."""
    rec, b = every[key]
    plain = dict(rec)
    del plain["invert"]
    name, pins, devs = parse_block(render_block(kit, plain))
    g_plain = {d.name: d.g for d in devs}
    g_inv = {n: v[0][1] for n, v in _cdl_devices(b.extra["cdl"]).items()}
    assert g_inv["MND1"] != g_plain["MND1"]
    if "MNX" in g_plain:
        assert (g_inv["MND1"], g_inv["MNX"]) == (g_plain["MNX"], g_plain["MND1"])


@pytest.mark.parametrize("key", ALL)
def test_utilisation_from_gds(every, key):
    """footprint = sum over transistors of their Activ bounding box; utilisation = / block area."""
    _, b = every[key]
    ly, top = _read(b.gds)
    act = ly.layer(1, 0)
    foot, n = 0.0, 0
    for part in ("shifter", "driver"):
        for inst in ly.cell(b.extra["cells"][part]).each_inst():
            bb = db.Region(inst.cell.begin_shapes_rec(act)).bbox()
            assert not bb.empty()
            foot += bb.width() * bb.height() * ly.dbu ** 2
            n += 1
    assert n == len(devices(every[key][0]))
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


def random_record(kit, r: random.Random, wmax: float = 10.0, nfs=(1, 1, 2, 3, 4, 6, 9, 13, 20),
                  topologies=None) -> dict:
    """A valid random record: any topology (of `topologies`, default all, enable variants too), 1-5
    driver stages, nf 1..20, L from lmin to 4 lmin, dummy on or off, finger widths on the drawable
    grid (snap_wf)."""
    def dev(role):
        d = kit.device(role)
        nf = r.choice(nfs)
        wf = math.exp(r.uniform(math.log(d["wmin"]), math.log(min(wmax, d["wfmax"]))))
        l = round(d["lmin"] * r.choice([1, 1, 1, 1.5, 2.5, 4]) / 0.005) * 0.005
        return {"w": snap_wf(d, wf * nf, nf), "l": round(l, 3), "nf": nf}
    topo = r.choice(list(topologies or SHIFTER_ROLES))
    rec = {"kit": "sg13g2", "topology": topo, "dummy": r.random() < 0.5,
           "shifter": {n: dev(role) for n, role in SHIFTER_ROLES[topo].items()},
           "driver": [{"n": dev("hv_nmos"), "p": dev("hv_pmos")} for _ in range(r.randint(1, 5))]}
    return validate_record(kit, rec, Path("random"))


def test_any_record_builds(kit):
    """The optimiser's area oracle: valid random records lay out, with consistent areas (their
    build times are a benchmark's business, not a test's: see the optimiser benchmark)."""
    r = random.Random(7)
    times = []
    for i in range(25):
        rec = random_record(kit, r)
        b = build(kit, rec["topology"], outdir=TEST_DIR / "random" / str(i), rec=rec)
        times.append(b.seconds)
        assert b.areas["shifter"] + b.areas["driver"] == pytest.approx(b.areas["block"])
        assert 0 < b.extra["utilisation"] < 1 and b.extra["strap"]["width"] >= 5.28 - 1e-9
    print("build seconds:", [round(t, 2) for t in times])


def test_random_enable_records_build_or_raise(kit):
    """Random enable records (every topology, some inverted): each lays out (six pins, the six LV
    devices drawn) or raises ZapError."""
    r = random.Random(14)
    times, built = [], 0
    for i in range(30):
        rec = random_record(kit, r, topologies=EN)
        if r.random() < 0.4:
            rec = validate_record(kit, {**rec, "invert": True}, Path("random"))
        try:
            b = build(kit, rec["topology"], outdir=TEST_DIR / "random_en" / str(i), rec=rec)
        except ZapError:
            continue
        built += 1
        times.append(b.seconds)
        ly, top = _read(b.gds)
        labels = {s.text.string for s in top.shapes(ly.layer(8, 25)).each() if s.is_text()}
        assert labels == set(BLOCK_PINS[rec["topology"]])
        assert sum(d.model.endswith(("lv_nmos", "lv_pmos")) for d in parse_block(render_block(kit, rec))[2]) == 6
        assert 0 < b.extra["utilisation"] < 1
    assert built >= 27, (built, times)


def test_areas_not_regressed(kit):
    """The records frozen in tests/cases/layout_sg13g2_areas.yaml (the committed plain and enable
    records of Dec 2026) lay out no bigger than they did then."""
    cases = yaml.safe_load((CASES / "layout_sg13g2_areas.yaml").read_text())
    assert set(cases) == set(TOPOLOGIES) | set(EN)
    for t, c in cases.items():
        rec = validate_record(kit, {"kit": "sg13g2", **c["record"]}, CASES / "layout_sg13g2_areas.yaml")
        b = build(kit, t, outdir=TEST_DIR / "areas" / t, rec=rec)
        assert b.areas["block"] <= c["area"] + 0.01, (t, b.areas["block"], c["area"])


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
@pytest.mark.parametrize("key", ALL)
def test_magic_reads_devices_and_pins(kit, every, key):
    """Magic (the extraction step's reader) finds every finger as an sg13_lv/hv device of the
    drawn size, and the block's pins (five, six with EN) as ports."""
    rec, b = every[key]
    text = _magic_extract(kit, b.gds, b.cell, TEST_DIR / "magic" / key.replace("+", "_"))
    text = text.replace("\n+", " ")             # continuation lines
    ports = set(re.search(r"^\.subckt flat (.*)$", text, re.M).group(1).split())
    assert ports == set(BLOCK_PINS[topo_of(key)])
    got = sorted((m.group(1), float(m.group(2)), float(m.group(3)))
                 for m in re.finditer(r"^X\S+ \S+ \S+ \S+ \S+ (sg13_\w+) .*w=([\d.]+)u l=([\d.]+)u", text, re.M))
    want = []
    for name, (role, d) in devices(rec).items():
        want += [(kit.device(role)["model"], round(d["w"] / d["nf"], 4), d["l"])] * d["nf"]
    assert [(m, round(w, 4), l) for m, w, l in got] == sorted(want)


# ------------------------------------------------------------------ sign-off and planted faults

LVS_FAULTS = ("short_out", "open_out", "wrong_width", "wrong_length", "vddh_vddl_short")


@pytest.fixture(scope="module")
def signoff(kit, blocks, variants):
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
    # enable variants and inverted records; the planted faults on an enable block; the enable stress
    # record; random enable records (some inverted)
    for key, (vr, vb) in variants.items():
        jobs[f"drc:{key}"] = lambda vb=vb: be.drc(kit, vb)
        jobs[f"lvs:{key}"] = lambda vb=vb, vr=vr: be.lvs(kit, vb, vr)
    en_rec = variants["cross_coupled_en"][0]
    en_faulted = {f: build(kit, "cross_coupled_en", fault=f, outdir=out / "en", rec=en_rec) for f in be.FAULTS}
    for f in LVS_FAULTS:
        jobs[f"en:{f}"] = lambda f=f: be.lvs(kit, en_faulted[f], en_rec)
    jobs["en:well_spacing"] = lambda: be.drc(kit, en_faulted["well_spacing"])
    ge = en_faulted["guard_ring_gap"]
    jobs["en:guard_ring_gap"] = lambda: be.guard_ring(kit, ge.gds, ge.cell, out / "en_guard_ring_gap_rule")
    p = CASES / "layout_sg13g2_stress_en.yaml"
    sen_rec = validate_record(kit, yaml.safe_load(p.read_text()), p)
    sen = build(kit, sen_rec["topology"], outdir=out / "stress_en", rec=sen_rec)
    jobs["stress_en"] = lambda: (be.drc(kit, sen), be.lvs(kit, sen, sen_rec))
    r = random.Random(20261217)
    for i in range(2):
        rr = random_record(kit, r, wmax=2.5, nfs=(1, 1, 2, 3, 4, 6, 9), topologies=EN)
        if i == 1:
            rr = validate_record(kit, {**rr, "invert": True}, Path("random"))
        rb = build(kit, rr["topology"], outdir=out / f"random_en{i}", rec=rr)
        jobs[f"random_en{i}"] = lambda rr=rr, rb=rb: (rr, be.drc(kit, rb), be.lvs(kit, rb, rr))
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


# ------------------------------------------------------------------ enable variants and inverted records

@pytest.mark.parametrize("key", VARIANTS)
def test_variant_block_is_clean(every, signoff, key):
    """Enable and inverted blocks: kit DRC and guard-ring rule clean; LVS clean with every device
    matched, the enable gate's LV devices among them."""
    _drc_clean(signoff[f"drc:{key}"])
    lvs = signoff[f"lvs:{key}"]
    assert lvs.clean, (lvs.detail, lvs.counts)
    rec = every[key][0]
    assert lvs.counts["devices matched"] == len(devices(rec))
    assert lvs.counts["pins unmatched"] == 0 and lvs.counts["device size mismatches"] == 0
    matched = _matched_devices(lvs.log)
    assert matched == set(devices(rec))
    if topo_of(key).endswith("_en"):
        assert {"MNA1", "MNA2", "MPA1", "MPA2", "MNI", "MPI"} <= matched


def _matched_devices(lvsdb: Path) -> set:
    """Names of the schematic devices the LVS cross-reference pairs with a layout device."""
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    xref = l2n.xref()
    S = db.NetlistCrossReference
    out = set()
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.first() is not None and dp.second() is not None and dp.status() in (S.Match, S.MatchWithWarning):
                out.add(dp.second().expanded_name().upper())
    return out


@pytest.mark.parametrize("fault", LVS_FAULTS)
def test_enable_block_fault_fails_lvs(signoff, fault):
    c = signoff[f"en:{fault}"]
    assert not c.clean and "don't match" in c.detail, (c.detail, c.counts)
    if fault in ("wrong_width", "wrong_length"):
        assert c.counts["device size mismatches"] == 1 and "size: MN1 W" in c.detail
    else:
        assert c.counts["nets unmatched"] > 0


def test_enable_block_well_spacing_and_ring_gap(signoff):
    kit_deck, guard = signoff["en:well_spacing"]
    assert not kit_deck.clean and any(k.startswith("NW.b") for k in kit_deck.counts), kit_deck.counts
    assert guard.counts.get("GR.c", 0) > 0
    c = signoff["en:guard_ring_gap"]
    assert not c.clean and c.counts.get("GR.a", 0) > 0, c.counts


def test_enable_stress_record_is_clean(signoff):
    checks, lvs = signoff["stress_en"]
    _drc_clean(checks)
    assert lvs.clean, (lvs.detail, lvs.counts)


@pytest.mark.parametrize("i", range(2))
def test_random_enable_record_is_clean(signoff, i):
    rec, checks, lvs = signoff[f"random_en{i}"]
    assert rec["topology"].endswith("_en")
    _drc_clean(checks)
    assert lvs.clean, (rec, lvs.detail, lvs.counts)


def _stall_first(real, stalls: int):
    """A _start_kit_drc whose first `stalls` attempts start a process that never finishes (a
    stalled deck run) under a 2 s attempt limit; later attempts run the real deck."""
    from zapshift import tools
    calls = []

    def start(kit, b, d, threads=None):
        calls.append((d, threads))
        if len(calls) <= stalls:
            d.mkdir(parents=True, exist_ok=True)
            log = open(d / "run.log", "w")
            return tools.start(["sleep", "120"], stdout=log, timeout=2, what="run_drc.py"), log
        return real(kit, b, d, threads)
    return start, calls


def test_stalled_kit_drc_is_ended_and_run_once_more(kit, tmp_path, monkeypatch):
    """A kit DRC attempt that stalls past its limit (DRC_ATTEMPT) is ended with its process tree
    and run once more: the verdict is the second run's and the check says it was retried. Two
    stalls in a row stop with one message, never a verdict."""
    from zapshift.layout import sg13g2_klayout as K
    rec = load_record(kit, "cross_coupled")
    b = build(kit, "cross_coupled", outdir=tmp_path / "blk", rec=rec)
    start, calls = _stall_first(K._start_kit_drc, stalls=1)
    monkeypatch.setattr(K, "_start_kit_drc", start)
    checks = K.drc(kit, b)
    assert [t for _, t in calls] == [None, 1]          # the retry runs single-threaded
    deck = checks[0]
    assert deck.clean and "retried once single-threaded after a stalled deck run" in deck.detail, deck.detail
    assert "KLayout will use 1 thread(s)" in (calls[1][0] / "run.log").read_text()
    start, calls = _stall_first(K._start_kit_drc, stalls=2)
    monkeypatch.setattr(K, "_start_kit_drc", start)
    with pytest.raises(ZapError, match="stalled past 2 s.*twice"):
        K.drc(kit, b)
    assert len(calls) == 2
