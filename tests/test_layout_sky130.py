"""SKY130 layout: every block built from a sizing record is clean in Magic drc(full), the KLayout
deck, the guard-ring rule and netgen LVS; the OUT strap, the terminal markers, the LVS reference and
the utilisation are checked from the written GDS and netlists; each planted fault is caught by the
check meant for it. The enable variants (<topology>_en: the LV enable gate in the island's ring) and
inverted blocks (record 'invert') sign off the same way, at 3.3 V and at the 5 V operating point;
random enable records build clean or raise ZapError; the planted faults work on an enable block.

Every block is built and checked once per session, on a pool of three workers, each running one
Magic/KLayout/netgen process at a time (the machine's limit of three heavy processes)."""
import copy
import random
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zapshift import TOPOLOGIES, VARIANT_TOPOLOGIES, ZapError, build_dir
from zapshift.kit import Kit, load_kit
from zapshift.layout import backend, build
from zapshift.netlist import (BLOCK_PINS, DRIVER_ROLES, SHIFTER_ROLES, load_record, netlist_path,
                              render_block, snap_wf, validate_record)

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                                reason="SKY130 layout needs magic, netgen and klayout on PATH")

TOPO = "cross_coupled"
NARROW = Path(__file__).parent / "cases" / "layout_sky130_narrow.yaml"
LVS_FAULTS = ("short_out", "open_out", "wrong_width", "wrong_length", "vddh_vddl_short")
RANDOM_SEEDS = (11, 12, 13, 14, 15, 16)
EN = VARIANT_TOPOLOGIES                    # the enable variants, one per topology
EN_TOPO = "cross_coupled_en"               # the enable block the planted faults are tried on
RANDOM_EN_SEEDS = (31, 32, 33, 34)
FAULTS = LVS_FAULTS + ("well_spacing", "guard_ring_gap")
INVERTED = TOPOLOGIES + (EN_TOPO,)         # blocks also built with the record option invert: true
LV_GATE = ("MNA1", "MNA2", "MPA1", "MPA2", "MNI", "MPI")
# (layer, datatype) of the metals and their vias, li1 up to met5
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
VIAS = [("li1", (67, 44), "met1"), ("met1", (68, 44), "met2"), ("met2", (69, 44), "met3"),
        ("met3", (70, 44), "met4"), ("met4", (71, 44), "met5")]


def _other_record(kit):
    """A record unlike the committed one: 2 driver stages, no dummy, multi-finger LV devices."""
    rec = load_record(kit, TOPO)
    rec = {**rec, "dummy": False, "source": "test"}
    rec["shifter"] = {**rec["shifter"], "MNI": {"w": 1.2, "l": 0.15, "nf": 2},
                      "MPI": {"w": 2.4, "l": 0.15, "nf": 3}, "MN1": {"w": 4.0, "l": 0.5, "nf": 2}}
    rec["driver"] = [{"n": {"w": 2.0, "l": 0.5, "nf": 2}, "p": {"w": 5.0, "l": 0.5, "nf": 2}},
                     {"n": {"w": 12.0, "l": 0.5, "nf": 3}, "p": {"w": 30.0, "l": 0.5, "nf": 6}}]
    return validate_record(kit, rec, build_dir("sky130", "_test") / "other.yaml")


def _without_enable(kit, rec: dict) -> dict:
    """The plain block of an enable record's sizes: its topology without _en, the enable gate's
    devices (MNA1, MNA2, MPA1, MPA2) left out."""
    topo = rec["topology"][:-3]
    out = {**rec, "topology": topo, "source": f"{rec['topology']} without its enable gate",
           "shifter": {n: d for n, d in rec["shifter"].items() if n in SHIFTER_ROLES[topo]}}
    return validate_record(kit, out, build_dir("sky130", "_test") / f"{topo}_of_en.yaml")


def kit_5v() -> Kit:
    """The 5 V operating point of SKY130 (same devices and layout section, VDDH 5.0 V): the kit
    file when this tree has one, else kits/sky130.yaml with VDDH set to 5.0 V."""
    try:
        return load_kit("sky130_5v")
    except ZapError:
        kit = load_kit("sky130")
        data = copy.deepcopy(kit.data)
        data["name"] = "sky130_5v"
        data["supplies"]["vddh"] = 5.0
        return Kit("sky130_5v", kit.path, data)


def random_record(kit, i: int, seed: int, topologies=TOPOLOGIES) -> dict:
    """A valid random record: topology and stage count spread over the seeds (all the given
    topologies, 1 to 5 stages, dummy on and off, invert on and off), fingers 1..20, finger widths
    from the minimum to the maximum, lengths from lmin to 4 x lmin, all on the drawable grid."""
    rng = random.Random(seed)

    def dev(role, nfmax=20):
        d = kit.device(role)
        nf = rng.randint(1, nfmax)
        wf = d["wmin"] if rng.random() < 0.25 else rng.uniform(d["wmin"], d["wfmax"])
        l = d["lmin"] if rng.random() < 0.5 else round(d["lmin"] * rng.uniform(1, 4), 2)
        return {"w": snap_wf(d, wf * nf, nf), "l": l, "nf": nf}
    topo = topologies[i % len(topologies)]
    stages = (1, 2, 3, 4, 5, 3)[i % 6]
    rec = {"kit": kit.name, "topology": topo, "source": f"random test record {seed}", "dummy": i % 2 == 0,
           "invert": i % 4 in (1, 2),
           "shifter": {n: dev(r, 20 if rng.random() < 0.15 else 4) for n, r in SHIFTER_ROLES[topo].items()},
           "driver": [{s: dev(r) for s, r in DRIVER_ROLES.items()} for _ in range(stages)]}
    return validate_record(kit, rec, build_dir("sky130", "_test") / f"random{seed}.yaml")


@pytest.fixture(scope="session")
def sky():
    from zapshift.layout.sky130_guard import guard_ring_check
    kit = load_kit("sky130")
    be = backend(kit)
    root = build_dir("sky130", "_test")

    def signoff(name, rec, k=kit):
        """Build, then every check one after the other (one heavy process per worker)."""
        b = build(k, rec["topology"], outdir=root / name, rec=rec)
        checks = [be.magic_drc(k, b), be.klayout_drc(k, b), guard_ring_check(k, b)]
        return {"built": b, "rec": rec, "drc": checks, "lvs": be.lvs(k, b, rec)}

    def signoff_or_error(name, rec):
        try:
            return signoff(name, rec)
        except ZapError as e:
            return {"rec": rec, "error": e}

    def fault(name, topo=TOPO):
        rec = load_record(kit, topo)
        b = build(kit, topo, fault=name, outdir=root / (name if topo == TOPO else f"{topo}_{name}"), rec=rec)
        out = {"built": b, "rec": rec}
        if name in LVS_FAULTS:
            out["lvs"] = be.lvs(kit, b, rec)
        elif name == "well_spacing":
            out["drc"] = be.magic_drc(kit, b)
        elif name == "guard_ring_gap":
            out["guard"] = guard_ring_check(kit, b)
        return out

    jobs = {t: (signoff, t, load_record(kit, t)) for t in TOPOLOGIES}
    jobs["other"] = (signoff, "other", _other_record(kit))
    jobs["narrow"] = (signoff, "narrow", load_record(kit, "split_input", NARROW))
    for i, seed in enumerate(RANDOM_SEEDS):
        jobs[f"random{seed}"] = (signoff, f"random{seed}", random_record(kit, i, seed))
    for f in FAULTS:
        jobs[f"fault:{f}"] = (fault, f)
    for t in EN:
        jobs[t] = (signoff, t, load_record(kit, t))
        jobs[f"{t}:plain"] = (lambda name, rec: {"built": build(kit, rec["topology"], outdir=root / name, rec=rec)},
                              f"{t}_plain", _without_enable(kit, load_record(kit, t)))
    for t in INVERTED:
        jobs[f"{t}+inv"] = (signoff, f"{t}_inv", {**load_record(kit, t), "invert": True})
    for i, seed in enumerate(RANDOM_EN_SEEDS):
        jobs[f"random_en{seed}"] = (signoff_or_error, f"random_en{seed}", random_record(kit, i, seed, EN))
    k5 = kit_5v()
    jobs["en_5v"] = (signoff, "en_5v", {**load_record(kit, EN_TOPO), "kit": k5.name}, k5)
    for f in FAULTS:
        jobs[f"fault_en:{f}"] = (fault, f, EN_TOPO)
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(fn, *a) for k, (fn, *a) in jobs.items()}
        return {"kit": kit, "be": be, **{k: f.result() for k, f in futs.items()}}


def _clean(r):
    for c in r["drc"] + [r["lvs"]]:
        assert c.clean, f"{c.tool}: {c.counts}"
        assert c.counts == {}
    rep = r["lvs"].log.read_text()
    assert "Circuits match uniquely." in rep and "Property errors" not in rep


# ------------------------------------------------------------------------------ GDS helpers
def _flat(b):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(b.gds))
    top = ly.cell(b.cell)
    return ly, top


def _nets(b):
    """Connectivity of li1..met5 on the flattened block (labels on met1 name the nets)."""
    import klayout.db as kdb
    ly, top = _flat(b)
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    ftop = flat.create_cell(b.cell)
    ftop.copy_tree(top)
    ftop.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, ftop, []))
    lay = {n: l2n.make_layer(flat.layer(*ld), n) for n, ld in METALS.items()}
    for n in lay.values():
        l2n.connect(n)
    for a, ld, c in VIAS:
        v = l2n.make_layer(flat.layer(*ld), f"v_{a}")
        l2n.connect(v)
        l2n.connect(lay[a], v)
        l2n.connect(v, lay[c])
    text = l2n.make_text_layer(flat.layer(68, 5), "met1_label")
    l2n.connect(lay["met1"], text)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(b.cell)
    return flat, l2n, lay, circ


def _net_region(l2n, lay, circ, name, metal):
    import klayout.db as kdb
    net = circ.net_by_name(name)
    assert net is not None, f"no net {name}"
    return l2n.shapes_of_net(net, lay[metal], True)


def _device_diffs(b, names):
    """Diffusion bounding boxes (um) of the named devices, from their cell instances in the GDS."""
    import klayout.db as kdb
    ly, top = _flat(b)
    diff = ly.layer(65, 20)
    cells = {n: b.extra["devices"][n] for n in names}
    out = {}
    it = kdb.RecursiveInstanceIterator(ly, top)
    while not it.at_end():
        c = it.inst_cell()
        for n, cname in cells.items():
            if c.name == cname:
                out.setdefault(n, []).append((it.dtrans() * it.inst_dtrans()) * c.dbbox_per_layer(diff))
        it.next()
    return out


# ------------------------------------------------------------------------------ sign-off
@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_committed_block_is_drc_and_lvs_clean(sky, topology):
    r = sky[topology]
    assert [c.tool.split()[0] for c in r["drc"]] == ["Magic", "KLayout", "guard-ring"]
    _clean(r)


def test_drc_runs_all_three_opinions(sky):
    """The backend's drc() (the CLI's and the study's entry) gives the same three verdicts."""
    b = sky[TOPO]["built"]
    checks = sky["be"].drc(sky["kit"], b)
    assert [c.tool.split()[0] for c in checks] == ["Magic", "KLayout", "guard-ring"]
    assert all(c.clean for c in checks), [c.counts for c in checks]


def test_other_record_is_clean(sky):
    """Generation follows the record: other stage count, fingers and no dummy still sign off."""
    r = sky["other"]
    _clean(r)
    text = (r["built"].outdir / f"{TOPO}_layout.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in text and "g5v0d10v5" in text


def test_narrow_devices_with_internal_source_and_drain(sky):
    """Minimum finger width, source and drain both on internal nets (nf = 1 and nf = 2): both straps
    fit, the block is DRC clean and LVS matches with no property errors."""
    from zapshift.netlist import devices
    r = sky["narrow"]
    kit = sky["kit"]
    both = {n: d for n, (role, d) in devices(r["rec"]).items()
            if n in ("MP3", "MP4") and d["w"] / d["nf"] == kit.device(role)["wmin"]}
    assert sorted(d["nf"] for d in both.values()) == [1, 2]
    _clean(r)


@pytest.mark.parametrize("seed", RANDOM_SEEDS)
def test_random_record_signs_off(sky, seed):
    """Random valid records (every topology, 1 to 5 stages, dummy on/off, nf up to 20, L up to
    4 x lmin) lay out DRC and LVS clean."""
    r = sky[f"random{seed}"]
    assert r["built"].extra["utilisation"] > 0
    _clean(r)


def test_random_records_cover_the_space(sky):
    recs = [sky[f"random{s}"]["rec"] for s in RANDOM_SEEDS]
    assert {r["topology"] for r in recs} == set(TOPOLOGIES)
    assert {len(r["driver"]) for r in recs} == {1, 2, 3, 4, 5}
    assert {r["dummy"] for r in recs} == {True, False}
    assert max(st[s]["nf"] for r in recs for st in r["driver"] for s in st) > 10


# ------------------------------------------------------------------------------ LVS reference
def _devices_of(text: str) -> dict:
    out = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].startswith("X"):
            kv = dict(t.split("=") for t in f[6:])
            out[f[0]] = (f[1:5], f[5], float(kv["w"]), float(kv["l"]), int(kv["nf"]))
    return out


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_lvs_reference_is_the_simulated_netlist(sky, topology):
    """netgen compares the layout with netlists/sky130/<topology>.spice itself: same devices, nets,
    W, L and nf; only the junction terms (ad/as/pd/ps) are left out."""
    b = sky[topology]["built"]
    ref = (b.outdir / f"{b.cell}_schematic.spice").read_text()
    sim = netlist_path("sky130", topology).read_text()
    assert not re.search(r"\b(ad|as|pd|ps)=", ref)
    assert ref == re.sub(r"\s+(ad|as|pd|ps)=\S+", "", sim)
    assert _devices_of(ref) == _devices_of(sim) and len(_devices_of(sim)) >= 10


@pytest.mark.parametrize("block", TOPOLOGIES + ("other", "narrow", f"random{RANDOM_SEEDS[4]}"))
def test_layout_draws_the_record_fingers(sky, block):
    """netgen merges parallel fingers and ignores nf, so a layout with other fingers would still
    match: the extracted transistors (one per finger) must be the record's nf fingers of w/nf."""
    from collections import Counter
    from zapshift.netlist import render_block
    r = sky[block]
    want = Counter()
    for _, model, w, l, nf in _devices_of(render_block(sky["kit"], r["rec"])).values():
        want[(model, round(w / nf, 2), round(l, 2))] += nf
    got = Counter()
    for ln in (r["built"].outdir / f"{r['built'].cell}_layout.spice").read_text().splitlines():
        f = ln.split()
        if f and f[0][0] in "XM" and len(f) > 5:
            kv = dict(t.split("=") for t in f[6:] if "=" in t)
            got[(f[5], round(float(kv["w"]), 2), round(float(kv["l"]), 2))] += 1
    assert got == want


# ------------------------------------------------------------------------------ OUT strap
@pytest.mark.parametrize("topology", TOPOLOGIES + EN + ("en_5v",))
def test_out_strap_from_gds(sky, topology):
    """On the strap metal (kit strap_metal), the OUT net's polygon holds a rectangle at least the
    hand-analysis width wide, reaching from both output-stage devices (within one wide-metal
    spacing of their diffusion, their drain fingers running into it) to the OUT pin shape."""
    import klayout.db as kdb
    from zapshift.hand import strap
    kit = kit_5v() if topology == "en_5v" else sky["kit"]
    b = sky[topology]["built"]
    hs = strap(kit)
    st = b.extra["strap"]
    assert st["metal"] == kit["strap_metal"] == hs["metal"]
    flat, l2n, lay, circ = _nets(b)
    out = _net_region(l2n, lay, circ, "OUT", st["metal"]).merged()
    x0, y0, x1, y1 = st["rect"]
    rect = kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(flat.dbu))
    assert (rect - out).is_empty(), "strap rectangle not all OUT metal"
    width = x1 - x0                    # the current runs along y, from the N drains to the P drains
    assert width >= hs["width"] - 1e-6 and st["width"] >= hs["width"] - 1e-6
    assert st["length"] == pytest.approx(y1 - y0, abs=1e-3)
    # the OUT pin shape (metal1 pin purpose, labelled OUT) lies on the rectangle
    pins = kdb.Region(flat.top_cell().begin_shapes_rec(flat.layer(68, 16)))
    pin = pins & out
    assert not (pin & rect).is_empty(), "OUT pin not on the strap"
    # both output devices: the rectangle reaches their diffusion, their drains run into it
    on, op = b.extra["out_devices"]
    diffs = _device_diffs(b, (on, op))
    assert set(diffs) == {on, op}
    strap_poly = out.interacting(rect)
    for name, boxes in diffs.items():
        (box,) = boxes
        gap = (box.bottom - y1) if box.bottom >= y1 else (y0 - box.top)
        assert -1e-6 <= gap <= 0.3, f"{name}: strap {gap:.3f} um from its diffusion"
        assert box.left < x1 and x0 < box.right
        assert not (strap_poly & kdb.Region(box.to_itype(flat.dbu))).is_empty(), f"{name} drains not on the strap"


def test_strap_collects_no_faster_than_jmax(sky):
    """Drain fingers beyond the strap's x range are collected by the OUT metal2 plate over their
    device; just outside the strap the plate is at least i_peak x (fraction of the device's drain
    fingers beyond the strap) / jmax(met2) high. Read from the GDS for every block of the session."""
    import klayout.db as kdb
    from zapshift.hand import strap
    kit = sky["kit"]
    hs = strap(kit)
    for t in TOPOLOGIES + ("other", "narrow") + tuple(f"random{s}" for s in RANDOM_SEEDS):
        b = sky[t]["built"]
        flat, l2n, lay, circ = _nets(b)
        m1 = _net_region(l2n, lay, circ, "OUT", "met1")
        m2 = _net_region(l2n, lay, circ, "OUT", "met2").merged()
        x0 = b.extra["strap"]["rect"][0]
        dbu = flat.dbu
        for name in b.extra["out_devices"]:
            (box,) = _device_diffs(b, (name,))[name]
            cols = (m1 & kdb.Region(box.to_itype(dbu))).merged()
            xs = [p.bbox().center().x * dbu for p in cols.each()]
            assert xs, f"{t} {name}: no drain fingers on OUT"
            frac = sum(x < x0 for x in xs) / len(xs)
            need = hs["i_peak"] * 1e3 * frac / kit["metals"]["met2"]["jmax"]
            if frac == 0:
                continue
            line = kdb.Region(kdb.DBox(x0 - 0.02, box.bottom - 1, x0 - 0.01, box.top + 1).to_itype(dbu))
            h = sum(p.bbox().height() for p in (m2 & line).merged().each()) * dbu
            assert h >= need - 1e-6, f"{t} {name}: plate {h:.2f} um high carries {frac:.2f} of the current"


# ------------------------------------------------------------------------------ markers
@pytest.mark.parametrize("block", TOPOLOGIES + ("other", "narrow") + EN + ("cross_coupled+inv",))
def test_terminal_markers_cover_their_own_net_only(sky, block):
    """One polygon per marker layer; in plan view it overlaps metal (li1, met1..met5) of its own
    terminal's net and of no other net."""
    import klayout.db as kdb
    kit = sky["kit"]
    b = sky[block]["built"]
    flat, l2n, lay, circ = _nets(b)
    names = {n.name for n in circ.each_net() if n.name}
    assert {"OUT", "VDDH", "VSS", "IN", "VDDL"} <= names
    for term, (layer, dt) in kit["markers"].items():
        marks = kdb.Region(flat.top_cell().begin_shapes_rec(flat.layer(layer, dt))).merged()
        assert marks.count() == 1, f"{term}: {marks.count()} marker polygons"
        seen = set()
        for metal in METALS:
            for net in circ.each_net():
                r = l2n.shapes_of_net(net, lay[metal], True)
                if not (r & marks).is_empty():
                    seen.add(net.name or net.expanded_name())
        assert seen == {term}, f"{term} marker overlaps metal of {sorted(seen)}"


# ------------------------------------------------------------------------------ areas, utilisation
def test_areas_are_the_drawn_boundaries(sky):
    """Areas are the cells' bounding boxes (prBoundary), the shifter and driver tiling the block."""
    import klayout.db as kdb
    for t in TOPOLOGIES:
        b = sky[t]["built"]
        ly, top = _flat(b)
        for key, cell in b.extra["cells"].items():
            bb = ly.cell(cell).dbbox()
            assert b.areas[key] == pytest.approx(bb.width() * bb.height(), abs=0.01)
        bnd = ly.layer(235, 4)
        for key in ("shifter", "driver"):
            c = ly.cell(b.extra["cells"][key])
            assert c.dbbox() == c.dbbox_per_layer(bnd), key        # nothing outside its prBoundary
        assert b.areas["block"] == pytest.approx(b.areas["shifter"] + b.areas["driver"], abs=0.05)


def test_utilisation_is_device_footprint_over_block(sky):
    """footprint = sum of the transistors' diffusion bounding boxes (read from the GDS device cells);
    utilisation = footprint / block area."""
    import klayout.db as kdb
    for t in TOPOLOGIES + ("other",):
        b = sky[t]["built"]
        ly, top = _flat(b)
        diff = ly.layer(65, 20)
        tot = 0.0
        it = kdb.RecursiveInstanceIterator(ly, top)
        n = 0
        while not it.at_end():
            c = it.inst_cell()
            if c.name.startswith("zd_"):
                bb = c.dbbox_per_layer(diff)
                tot += bb.width() * bb.height()
                n += 1
            it.next()
        assert n == len(b.extra["devices"])
        assert b.extra["footprint"] == pytest.approx(tot, rel=1e-3)
        assert b.extra["utilisation"] == pytest.approx(tot / b.areas["block"], rel=1e-3)


@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_committed_blocks_stay_packed(sky, topology):
    """Packing regression guard for the committed records (first cut was 578-631 um^2, 18-20 %).
    The optimiser now chooses the sizes (the signed-off blocks are 360-432 um^2), so the guard is on
    the packing, not on the sizes: utilisation well above the first cut's."""
    b = sky[topology]["built"]
    assert b.extra["utilisation"] > 0.28


# ------------------------------------------------------------------------------ planted faults
def test_fault_short_out_fails_lvs(sky, fault_table):
    lvs = sky["fault:short_out"]["lvs"]
    fault_table("sky130", "short_out", not lvs.clean, str(lvs.counts))
    assert not lvs.clean
    assert "no unique match" in lvs.counts
    assert any(k.startswith("nets:") for k in lvs.counts)     # OUT merged into VSS: one net fewer


def test_fault_open_out_fails_lvs(sky, fault_table):
    lvs = sky["fault:open_out"]["lvs"]
    fault_table("sky130", "open_out", not lvs.clean, str(lvs.counts))
    assert not lvs.clean
    assert "no unique match" in lvs.counts


def test_fault_wrong_width_is_a_property_error(sky, fault_table):
    lvs = sky["fault:wrong_width"]["lvs"]
    fault_table("sky130", "wrong_width", not lvs.clean, str(lvs.counts))
    assert not lvs.clean
    assert "Property errors were found" in lvs.log.read_text()
    assert any(k.startswith("property w") for k in lvs.counts), lvs.counts


def test_fault_wrong_length_is_a_property_error(sky, fault_table):
    lvs = sky["fault:wrong_length"]["lvs"]
    fault_table("sky130", "wrong_length", not lvs.clean, str(lvs.counts))
    assert not lvs.clean
    assert "Property errors were found" in lvs.log.read_text()
    assert any(k.startswith("property l") for k in lvs.counts), lvs.counts


def test_fault_vddh_vddl_short_fails_lvs(sky, fault_table):
    lvs = sky["fault:vddh_vddl_short"]["lvs"]
    fault_table("sky130", "vddh_vddl_short", not lvs.clean, str(lvs.counts))
    assert not lvs.clean
    assert "no unique match" in lvs.counts


def test_fault_well_spacing_fails_drc(sky, fault_table):
    magic = sky["fault:well_spacing"]["drc"]
    fault_table("sky130", "well_spacing", not magic.clean, str(magic.counts))
    assert not magic.clean
    assert any("nwell.8" in rule and "LV" in rule for rule in magic.counts), magic.counts


def test_fault_guard_ring_gap_fails_the_guard_ring_rule(sky, fault_table):
    g = sky["fault:guard_ring_gap"]["guard"]
    fault_table("sky130", "guard_ring_gap", not g.clean, str(g.counts))
    assert not g.clean
    assert any("LV n-well" in k for k in g.counts), g.counts


def test_unknown_fault_is_refused(sky):
    with pytest.raises(ZapError, match="unknown fault"):
        build(sky["kit"], TOPO, fault="no_such_fault", outdir=build_dir("sky130", "_test") / "bad",
              rec=load_record(sky["kit"], TOPO))


def test_guard_ring_rule_fails_without_the_island_ring(sky, tmp_path):
    """The project rule itself: drop the p-taps around the LV island and it must fail."""
    import klayout.db as kdb
    from zapshift.layout.sky130_guard import guard_ring_counts
    b = sky[TOPO]["built"]
    kit = sky["kit"]
    ly = kdb.Layout()
    ly.read(str(b.gds))
    top = ly.cell(b.cell)
    tap = ly.layer(*kit["layers"]["tap"])
    lvnw = kdb.Region(top.begin_shapes_rec(ly.layer(*kit["layers"]["nwell"]))).merged()
    island = min(lvnw.each(), key=lambda p: p.area()).bbox()      # the LV n-well is the small one
    shapes = top.shapes(tap)
    near = [s for s in shapes.each() if s.bbox().left < island.right + 1000 and s.bbox().bottom < island.top + 2000]
    assert near
    for s in near:
        shapes.erase(s)
    out = tmp_path / "no_ring.gds"
    ly.write(str(out))
    counts = guard_ring_counts(kit, out, b.cell)
    assert counts and any("LV n-well" in k for k in counts)
    assert guard_ring_counts(kit, b.gds, b.cell) == {}


# ------------------------------------------------------------------------------ enable variants, inverted blocks
def _lv_island(b):
    """LV n-wells and LV diffusions (diffusion outside the HV implant) of a built block, and the
    holes of its closed p-tap rings that hold no HV."""
    import klayout.db as kdb
    kit = load_kit("sky130")
    ly, top = _flat(b)
    reg = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*kit["layers"][n]))).merged()
           for n in ("nwell", "hvi", "diff", "tap", "psdm")}
    lvnw = reg["nwell"].not_interacting(reg["hvi"])
    lvdiff = reg["diff"] - reg["hvi"]
    hv = (reg["hvi"] + reg["nwell"].interacting(reg["hvi"])).merged()
    holes = [kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
             for p in (reg["tap"] & reg["psdm"]).merged().each() for h in range(p.holes())]
    return lvnw, lvdiff, [h for h in holes if (h & hv).is_empty()]


@pytest.mark.parametrize("topology", EN)
def test_enable_block_signs_off_with_its_gate_in_the_island(sky, topology):
    """The committed enable records: Magic, KLayout, guard-ring rule and netgen clean; the LVS
    reference holds the six LV devices of the enable gate, the extracted layout their fingers; all
    of them (and their n-well) lie in one hole of the island's p-tap ring."""
    r = sky[topology]
    _clean(r)
    b = r["built"]
    ref = (b.outdir / f"{b.cell}_schematic.spice").read_text()
    assert {f"X{n}" for n in LV_GATE} <= set(_devices_of(ref))
    lay = (b.outdir / f"{b.cell}_layout.spice").read_text()
    lv_fingers = sum(r["rec"]["shifter"][n]["nf"] for n in LV_GATE)
    assert len(re.findall(r"^\S+ .* sky130_fd_pr__[np]fet_01v8 ", lay, re.M)) == lv_fingers
    lvnw, lvdiff, holes = _lv_island(b)
    assert lvnw.count() == 1 and lvdiff.count() == len(LV_GATE)
    home = [h for h in holes if (lvnw - h).is_empty()]
    assert len(home) == 1 and (lvdiff - home[0]).is_empty()
    assert b.extra["pins"] == BLOCK_PINS[topology] == ["IN", "EN", "OUT", "VDDL", "VDDH", "VSS"]


@pytest.mark.parametrize("topology", EN)
def test_enable_pins_are_ports(sky, topology):
    """Every pin of the enable block, EN included, is a labelled metal1 port with a pin shape (LVS,
    which matches ports by name, puts IN and EN on their own gates)."""
    import klayout.db as kdb
    b = sky[topology]["built"]
    flat, l2n, lay, circ = _nets(b)
    names = {n.name for n in circ.each_net() if n.name}
    assert set(BLOCK_PINS[topology]) <= names
    pins = kdb.Region(flat.top_cell().begin_shapes_rec(flat.layer(68, 16)))
    for net in BLOCK_PINS[topology]:
        assert not (pins & _net_region(l2n, lay, circ, net, "met1")).is_empty(), f"{net} has no pin shape"
    text = (b.outdir / f"{b.cell}_layout.spice").read_text().replace("\n+", " ")
    head = next(ln for ln in text.splitlines() if ln.startswith(".subckt"))
    assert head.split()[2:] == BLOCK_PINS[topology]          # Magic's ports in pin order


@pytest.mark.parametrize("topology", INVERTED)
def test_inverted_block_signs_off(sky, topology):
    """Record 'invert': the driver taps the other shifter node (the reference netlist says so) and
    the block still signs off."""
    r = sky[f"{topology}+inv"]
    _clean(r)
    kit = sky["kit"]
    gate = lambda text: _devices_of(text)["XMND1"][0][1]            # noqa: E731
    inv = (r["built"].outdir / f"{r['built'].cell}_schematic.spice").read_text()
    plain = render_block(kit, load_record(kit, topology))
    assert gate(inv) != gate(plain)
    assert "OUT = not IN" in render_block(kit, r["rec"])


def test_enable_block_at_5v(sky):
    """At the 5 V operating point (same devices, VDDH 5.0 V) the enable block signs off with the
    OUT strap the 5 V hand analysis asks for (wider than at 3.3 V)."""
    from zapshift.hand import strap
    r = sky["en_5v"]
    _clean(r)
    w5, w33 = strap(kit_5v())["width"], strap(sky["kit"])["width"]
    assert w5 > w33
    assert r["built"].extra["strap"]["width"] >= w5 - 1e-6
    assert r["built"].kit == "sky130_5v"


@pytest.mark.parametrize("seed", RANDOM_EN_SEEDS)
def test_random_enable_record_signs_off_or_refuses(sky, seed):
    """Random valid enable records build DRC/LVS clean, or raise ZapError (never a dirty block)."""
    r = sky[f"random_en{seed}"]
    if "error" in r:
        assert str(r["error"]).startswith("layout")
        return
    _clean(r)


def test_random_enable_records_cover_the_space(sky):
    recs = [sky[f"random_en{s}"]["rec"] for s in RANDOM_EN_SEEDS]
    assert {r["topology"] for r in recs} == set(EN)
    assert {r.get("invert", False) for r in recs} == {True, False}
    assert sum("error" not in sky[f"random_en{s}"] for s in RANDOM_EN_SEEDS) >= 3


def test_enable_blocks_area_and_utilisation(sky):
    """Areas and utilisation are reported for the enable blocks; the enable gate costs island width
    (and a channel track or two): less than 40 % over the plain block of the same sizes. Committed
    plain blocks keep their packing (test_committed_blocks_stay_packed)."""
    for t in TOPOLOGIES:
        en, plain = sky[f"{t}_en"]["built"], sky[f"{t}_en:plain"]["built"]
        assert 0 < en.extra["utilisation"] < 1
        assert en.extra["footprint"] > plain.extra["footprint"]
        assert plain.areas["block"] < en.areas["block"] < 1.4 * plain.areas["block"]
        assert en.areas["block"] == pytest.approx(en.areas["shifter"] + en.areas["driver"], abs=0.05)


def test_enable_block_extracts_its_devices_and_six_pins(sky, tmp_path):
    """zapshift.pex.extract on an enable block: the subckt keeps its six pins in order and the
    extracted transistors match the record's netlist (enable gate included)."""
    from zapshift.pex import compare, extract, merge_fingers, parse_devices
    kit = sky["kit"]
    r = sky[EN_TOPO]
    ext = extract(kit, r["built"], "c", tmp_path)
    head = next(ln for ln in ext.text.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[1:] == [EN_TOPO] + BLOCK_PINS[EN_TOPO]
    ref = render_block(kit, r["rec"])
    agr = compare(kit, ref, ext.text, BLOCK_PINS[EN_TOPO])
    assert agr.ok, agr.problems
    n_rec = len(r["rec"]["shifter"]) + 2 * len(r["rec"]["driver"])     # every record device, once
    assert agr.extracted == len(merge_fingers(parse_devices(kit, ref))) == len(_devices_of(ref)) == n_rec
    assert {f"X{n}" for n in LV_GATE} <= set(_devices_of(ref))


@pytest.mark.parametrize("name", FAULTS)
def test_planted_fault_on_an_enable_block(sky, name):
    """Each planted fault, planted in the enable block, is caught by the check meant for it."""
    r = sky[f"fault_en:{name}"]
    if name in LVS_FAULTS:
        c = r["lvs"]
        assert not c.clean
        if name.startswith("wrong_"):
            assert any(k.startswith(f"property {name[6]}") for k in c.counts), c.counts
        else:
            assert "no unique match" in c.counts
    elif name == "well_spacing":
        assert any("nwell.8" in k for k in r["drc"].counts), r["drc"].counts
    else:
        assert not r["guard"].clean and any("LV n-well" in k for k in r["guard"].counts)


def test_netgen_crash_is_a_clear_error_not_a_verdict(tmp_path, monkeypatch):
    """netgen exits 0 on a match and on a mismatch; a non-zero exit (a crash: 1.5.321 segfaults on
    a very long netlist comment line) stops with one message naming the log, never an LVS verdict."""
    import subprocess
    from zapshift import tools
    from zapshift.layout import sky130_magic as M
    kit = load_kit("sky130")
    rec = load_record(kit, TOPO)
    b = build(kit, TOPO, outdir=tmp_path / "blk", rec=rec)
    real = tools.run

    def fake(cmd, **kw):
        if cmd[0] == "netgen":
            return subprocess.CompletedProcess(cmd, -11, "Segmentation fault", "")
        return real(cmd, **kw)
    monkeypatch.setattr(tools, "run", fake)
    with pytest.raises(ZapError, match=r"netgen crashed \(exit -11\).*netgen\.log"):
        M.lvs(kit, b, rec)
