"""SKY130 four-channel bank (issue 15): sky130_magic.build_bank lays four channels of one record's
block out in ONE cell -- shared rows, rings, wells and rails, every LV island inside ONE p-tap ring
-- that is clean in Magic drc(full), the KLayout deck, the guard-ring rule in bank mode and netgen
LVS against the bank netlist built from the record; pins, per-channel terminal markers and area
against 4 x the single block are checked from the GDS; the planted fault island_outside (and a
ring per island) fails the bank rule.

Banks are built and checked once per session on three workers, one heavy process each."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from zapshift import ZapError, build_dir
from zapshift.kit import load_kit
from zapshift.layout import backend, build
from zapshift.netlist import BLOCK_PINS, load_record

pytestmark = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                                reason="SKY130 layout needs magic, netgen and klayout on PATH")

PLAIN, ENABLE = "cross_coupled", "cross_coupled_en"
CHANNELS = 4
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
VIAS = [("li1", (67, 44), "met1"), ("met1", (68, 44), "met2"), ("met2", (69, 44), "met3"),
        ("met3", (70, 44), "met4"), ("met4", (71, 44), "met5")]


@pytest.fixture(scope="session")
def bank():
    from zapshift.layout.sky130_guard import guard_ring_check
    kit = load_kit("sky130")
    be = backend(kit)
    root = build_dir("sky130", "_test_bank")

    def signoff(topo):
        rec = load_record(kit, topo)
        b = be.build_bank(kit, rec, root / f"bank_{topo}", CHANNELS)
        checks = [be.magic_drc(kit, b), be.klayout_drc(kit, b), guard_ring_check(kit, b)]
        return {"built": b, "rec": rec, "drc": checks, "lvs": be.lvs(kit, b, rec)}

    def fault():
        rec = load_record(kit, PLAIN)
        b = be.build_bank(kit, rec, root / "island_outside", CHANNELS, fault="island_outside")
        return {"built": b, "guard": guard_ring_check(kit, b)}

    def block(topo):
        return build(kit, topo, outdir=root / f"block_{topo}", rec=load_record(kit, topo))

    jobs = {PLAIN: (signoff, PLAIN), ENABLE: (signoff, ENABLE), "fault": (fault,),
            f"block:{PLAIN}": (block, PLAIN), f"block:{ENABLE}": (block, ENABLE)}
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(fn, *a) for k, (fn, *a) in jobs.items()}
        return {"kit": kit, "be": be, **{k: f.result() for k, f in futs.items()}}


def _nets(b):
    """Connectivity of li1..met5 on the flattened bank (labels on met1 name the nets)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(b.gds))
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    ftop = flat.create_cell(b.cell)
    ftop.copy_tree(ly.cell(b.cell))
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
    l2n.connect(lay["met1"], l2n.make_text_layer(flat.layer(68, 5), "met1_label"))
    l2n.extract_netlist()
    return flat, l2n, lay, l2n.netlist().circuit_by_name(b.cell)


def _regions(b, names):
    import klayout.db as kdb
    kit = load_kit("sky130")
    ly = kdb.Layout()
    ly.read(str(b.gds))
    top = ly.cell(b.cell)
    return ly, top, {n: kdb.Region(top.begin_shapes_rec(ly.layer(*kit["layers"][n]))).merged() for n in names}


# ------------------------------------------------------------------------------ sign-off
@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_bank_signs_off(bank, topo):
    """Magic drc(full) 0, KLayout deck 0, guard-ring rule (bank mode) 0, netgen: a unique match
    with no property errors, against the bank netlist built from the record."""
    r = bank[topo]
    assert [c.tool.split()[0] for c in r["drc"]] == ["Magic", "KLayout", "guard-ring"]
    assert "bank mode" in r["drc"][2].tool
    for c in r["drc"] + [r["lvs"]]:
        assert c.clean, f"{c.tool}: {c.counts}"
        assert c.counts == {}
    rep = r["lvs"].log.read_text()
    assert "Circuits match uniquely." in rep and "Property errors" not in rep


def test_bank_drc_runs_all_three_opinions(bank):
    """The backend's drc() (what the CLI calls) on a bank: the same three, the rule in bank mode."""
    checks = bank["be"].drc(bank["kit"], bank[PLAIN]["built"])
    assert [c.tool.split()[0] for c in checks] == ["Magic", "KLayout", "guard-ring"]
    assert "bank mode" in checks[2].tool and all(c.clean for c in checks), [c.counts for c in checks]


@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_bank_lvs_reference_is_the_bank_netlist(bank, topo):
    """netgen compared the bank with bank_netlist(): the record's block subckt exactly as
    simulated (no junction terms) plus .subckt bank_<topology> with X0..X3 of it; the extracted
    bank holds 4 x the block's transistor fingers."""
    from zapshift.layout.sky130_magic import bank_netlist, bank_pins, schematic
    r = bank[topo]
    b = r["built"]
    kit = bank["kit"]
    ref = (b.outdir / f"{b.cell}_schematic.spice").read_text()
    assert ref == bank_netlist(kit, r["rec"], CHANNELS)
    assert ref.startswith(schematic(kit, r["rec"]).rstrip())
    pins = bank_pins(topo, CHANNELS)
    assert f".subckt bank_{topo} {' '.join(pins)}" in ref.splitlines()
    xs = [ln.split() for ln in ref.splitlines() if ln.startswith("X") and ln.split()[-1] == topo]
    assert [x[0] for x in xs] == [f"X{k}" for k in range(CHANNELS)]
    for k, x in enumerate(xs):
        assert x[1:-1] == [n if n in ("VDDL", "VDDH", "VSS") else f"{n}{k}" for n in BLOCK_PINS[topo]]
    fingers = sum(st[s]["nf"] for st in r["rec"]["driver"] for s in "np") + \
        sum(d["nf"] for d in r["rec"]["shifter"].values()) + \
        (sum(r["rec"]["driver"][0][s]["nf"] for s in "np") if r["rec"]["dummy"] else 0)
    lay = (b.outdir / f"{b.cell}_layout.spice").read_text()
    assert sum(1 for ln in lay.splitlines() if ln[:1] in "XM" and "sky130_fd_pr__" in ln) == CHANNELS * fingers


# ------------------------------------------------------------------------------ pins, markers
@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_bank_pins(bank, topo):
    """Pins in order IN0..IN3 (EN0..EN3) OUT0..OUT3 VDDL VDDH VSS: Built.extra['pins'] (what
    zapshift.pex.pins_of reads), each a labelled metal1 port with a pin shape in the GDS."""
    import klayout.db as kdb
    from zapshift.pex import pins_of
    b = bank[topo]["built"]
    want = [f"IN{k}" for k in range(CHANNELS)] + \
        ([f"EN{k}" for k in range(CHANNELS)] if topo.endswith("_en") else []) + \
        [f"OUT{k}" for k in range(CHANNELS)] + ["VDDL", "VDDH", "VSS"]
    assert b.extra["pins"] == want == pins_of(b)
    assert b.cell == f"bank_{topo}" and b.extra["channels"] == CHANNELS
    flat, l2n, lay, circ = _nets(b)
    pin_shapes = kdb.Region(flat.top_cell().begin_shapes_rec(flat.layer(68, 16)))
    for n in want:
        net = circ.net_by_name(n)
        assert net is not None, f"no net {n}"
        assert not (pin_shapes & l2n.shapes_of_net(net, lay["met1"], True)).is_empty(), f"{n} has no pin shape"
    text = (b.outdir / f"{b.cell}_layout.spice").read_text().replace("\n+", " ")
    head = next(ln for ln in text.splitlines() if ln.startswith(".subckt"))
    assert head.split()[2:] == want                  # Magic's ports in the labels' port order


@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_bank_markers_one_layer_per_terminal_per_channel(bank, topo):
    """kits/sky130.yaml layout.bank_markers: channel k's OUT, VDDH and VSS markers on their own
    layers (201+, all different), one polygon each, over metal of that terminal's net only (OUT<k>
    for OUT), and over channel k's output stage."""
    import klayout.db as kdb
    from zapshift.layout.sky130_magic import bank_markers
    kit = bank["kit"]
    b = bank[topo]["built"]
    maps = bank_markers(kit)[:CHANNELS]
    layers = [ld for m in maps for ld in m.values()]
    assert len(set(layers)) == len(layers) == 3 * CHANNELS and min(l for l, _ in layers) >= 201
    assert maps[0] == {t: tuple(v) for t, v in kit["markers"].items()}
    flat, l2n, lay, circ = _nets(b)
    xs = []
    for k, m in enumerate(maps):
        for term, ld in m.items():
            marks = kdb.Region(flat.top_cell().begin_shapes_rec(flat.layer(*ld))).merged()
            assert marks.count() == 1, f"channel {k} {term}: {marks.count()} polygons"
            seen = set()
            for metal in METALS:
                for net in circ.each_net():
                    if not (l2n.shapes_of_net(net, lay[metal], True) & marks).is_empty():
                        seen.add(net.name or net.expanded_name())
            assert seen == {f"OUT{k}" if term == "OUT" else term}, f"channel {k} {term}: {sorted(seen)}"
            if term == "OUT":
                xs.append(marks.bbox().center().x)
    assert xs == sorted(xs)                          # channel k's output stage is the k-th from the left


def test_bank_straps_per_channel(bank):
    """Every channel has its OUT strap at least the hand-analysis width."""
    from zapshift.hand import strap
    b = bank[PLAIN]["built"]
    w = strap(bank["kit"])["width"]
    assert len(b.extra["straps"]) == CHANNELS
    assert all(s["width"] >= w - 1e-6 and s["metal"] == "met1" for s in b.extra["straps"])
    assert len({s["rect"][0] for s in b.extra["straps"]}) == CHANNELS


# ------------------------------------------------------------------------------ the shared ring
@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_one_ring_holds_every_lv_island(bank, topo):
    """From the GDS: the LV n-wells and every LV diffusion (all channels' LV devices) lie in ONE hole
    of a closed p-tap ring, and that hole holds no HV; the HV devices share one n-well (PMOS) and
    one p-tap ring (NMOS)."""
    import klayout.db as kdb
    b = bank[topo]["built"]
    ly, top, reg = _regions(b, ("nwell", "hvi", "diff", "tap", "psdm"))
    lvnw = reg["nwell"].not_interacting(reg["hvi"])
    lvdiff = reg["diff"] - reg["hvi"]
    n_lv = sum(1 for n in bank[topo]["rec"]["shifter"] if n.startswith(("MNI", "MPI", "MNA", "MPA")))
    assert lvdiff.count() == CHANNELS * n_lv
    assert lvnw.count() >= CHANNELS // 2
    hv = (reg["hvi"] + reg["nwell"].interacting(reg["hvi"])).merged()
    holes = [kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
             for p in (reg["tap"] & reg["psdm"]).merged().each() for h in range(p.holes())]
    home = [h for h in holes if ((lvnw + lvdiff) - h).is_empty()]
    assert len(home) == 1 and (home[0] & hv).is_empty()
    assert reg["nwell"].interacting(reg["hvi"]).count() == 1           # one HV n-well for all PMOS


def test_island_outside_fails_the_bank_rule(bank, fault_table):
    """Planted fault: channel 0's island left outside the shared ring fails the rule (recorded in
    the CI fault table where conftest lists the bank fault)."""
    import sys
    g = bank["fault"]["guard"]
    conf = next((m for n, m in list(sys.modules.items()) if n.endswith("conftest") and hasattr(m, "EXPECTED_FAULTS")), None)
    if conf is not None and "island_outside" in dict(conf.EXPECTED_FAULTS):
        fault_table("sky130", "island_outside", not g.clean, str(g.counts))
    assert not g.clean
    assert any("one shared ring" in k for k in g.counts), g.counts
    assert any("LV n-well not inside" in k for k in g.counts), g.counts


def test_a_ring_per_island_fails_bank_mode_only(bank, tmp_path):
    """Split the shared ring's inside with p-tap strips between islands (a ring per group of
    islands): the block rule still passes, the bank rule fails -- one ring, not several."""
    import klayout.db as kdb
    from zapshift.layout.sky130_guard import guard_ring_counts
    kit = bank["kit"]
    b = bank[PLAIN]["built"]
    ly, top, reg = _regions(b, ("nwell", "hvi", "diff", "tap", "psdm"))
    lv = ((reg["nwell"].not_interacting(reg["hvi"])) + (reg["diff"] - reg["hvi"])).merged()
    hole = next(kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))
                for p in (reg["tap"] & reg["psdm"]).merged().each() for h in range(p.holes())
                if ((lv - kdb.Region(kdb.Polygon(list(p.each_point_hole(h))))).is_empty()))
    hb = hole.bbox()
    cuts, right = [], None                  # x between neighbouring LV shapes (0.1 um apart or more)
    for left, r in sorted((p.bbox().left, p.bbox().right) for p in lv.each()):
        if right is not None and left - right > 100:
            cuts.append((right + left) // 2)
        right = r if right is None else max(right, r)
    assert cuts, "no room between the islands for a strip"
    for x in cuts:
        for name in ("tap", "psdm"):
            top.shapes(ly.layer(*kit["layers"][name])).insert(kdb.Box(x - 20, hb.bottom - 10, x + 20, hb.top + 10))
    out = tmp_path / "rings.gds"
    ly.write(str(out))
    assert guard_ring_counts(kit, out, b.cell, 1) == {}
    counts = guard_ring_counts(kit, out, b.cell, CHANNELS)
    assert any("separate rings" in k for k in counts), counts
    assert guard_ring_counts(kit, b.gds, b.cell, CHANNELS) == {}


# ------------------------------------------------------------------------------ area
@pytest.mark.parametrize("topo", (PLAIN, ENABLE))
def test_bank_area_against_four_blocks(bank, topo):
    """bank_vs_blocks(): the bank's drawn box against 4 x the single block's, as a report shows it.
    Guard: within 10 % of 4 blocks (the shared rings and rails pay for the islands' ring and the
    bus lines)."""
    import klayout.db as kdb
    from zapshift.layout.sky130_magic import bank_vs_blocks
    b, one = bank[topo]["built"], bank[f"block:{topo}"]
    a = bank_vs_blocks(b, one)
    ly = kdb.Layout()
    ly.read(str(b.gds))
    bb = ly.cell(b.cell).dbbox()
    assert a["bank"] == b.areas["block"] == pytest.approx(bb.width() * bb.height(), abs=0.01)
    assert a["blocks"] == pytest.approx(CHANNELS * one.areas["block"], abs=0.01)
    assert a["saved"] == pytest.approx(a["blocks"] - a["bank"], abs=0.02)
    assert a["ratio"] == pytest.approx(a["bank"] / a["blocks"], abs=1e-4)
    assert a["ratio"] < 1.10, a
    assert 0 < b.extra["utilisation"] < 1
    with pytest.raises(ZapError, match="bank and a single block"):
        bank_vs_blocks(one, one)


def test_bank_extracts_with_its_pins(bank, tmp_path):
    """zapshift.pex.extract on the bank keeps the bank's pins in order and all its transistors."""
    from zapshift.pex import extract, parse_devices
    kit = bank["kit"]
    r = bank[PLAIN]
    ext = extract(kit, r["built"], "c", tmp_path)
    head = next(ln for ln in ext.text.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[2:] == r["built"].extra["pins"]
    lay = (r["built"].outdir / f"{r['built'].cell}_layout.spice").read_text()
    n = sum(1 for ln in lay.splitlines() if ln[:1] in "XM" and "sky130_fd_pr__" in ln)
    assert len(parse_devices(kit, ext.text)) == n


def test_bank_refuses_what_it_cannot_draw(bank):
    kit, be = bank["kit"], bank["be"]
    rec = load_record(kit, PLAIN)
    out = build_dir("sky130", "_test_bank") / "bad"
    with pytest.raises(ZapError, match="unknown bank fault"):
        be.build_bank(kit, rec, out, CHANNELS, fault="short_out")
    with pytest.raises(ZapError, match="channels"):
        be.build_bank(kit, rec, out, 1)
    with pytest.raises(ZapError, match="channels"):
        be.build_bank(kit, rec, out, len(be.bank_markers(kit)) + 1)
