"""Designer views (zapshift/views.py): symbol, schematic, LEF, Verilog, Liberty.

One block per kit (the one views/<kit>/views.json names, else cross_coupled), made fresh from its
record into a temporary folder: layout and C-only extraction as the flow does them, Liberty at
typical and the two extreme CI corners. Then the committed views/<kit>/ are held to the same
pin names and to the committed netlist. Runs in about two minutes (Liberty benches, 3 at a time).
"""
import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from zapshift import ROOT
from zapshift import views as V
from zapshift.kit import load_kit
from zapshift.layout import build
from zapshift.netlist import load_record, netlist_path, render_block
from zapshift.pex import extract
from zapshift.spec import load_spec

KITS = ("sg13g2", "sky130")
TOL = 0.05          # Liberty interpolation against a direct bench, relative


def topology_of(kit: str) -> str:
    m = ROOT / "views" / kit / "views.json"
    return json.loads(m.read_text())["topology"] if m.exists() else "cross_coupled"


@pytest.fixture(scope="module", params=KITS)
def made(request, tmp_path_factory):
    kit = load_kit(request.param)
    topo = topology_of(kit.name)
    rec = load_record(kit, topo)
    d = tmp_path_factory.mktemp(f"views_{kit.name}")
    built = build(kit, topo, rec=rec, outdir=d / "layout")
    ext = extract(kit, built, "c", d / "pex")
    v = V.make_views(kit, topo, built, ext.text, rec=rec, outdir=d / "views", workdir=d / "work", jobs=3)
    return {"kit": kit, "topo": topo, "rec": rec, "built": built, "ext": ext, "views": v, "dir": d}


# ------------------------------------------------------------------------------------ helpers
def sym_pins(path: Path) -> list[str]:
    return re.findall(r"^B 5 .*?\{name=(\w+)", path.read_text(), re.M)


def verilog_ports(path: Path) -> list[str]:
    m = re.search(r"^module\s+\w+\s*\(([^)]*)\)", path.read_text(), re.M)
    return [p.strip() for p in m.group(1).split(",")]


def gds_pin_regions(kit, gds: Path, cell: str, pins) -> dict:
    """Independently of views.abstract: per pin and LEF layer, the pin-purpose shapes (flattened,
    merged) that hold a text with the pin's name."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    out = {}
    for lay in kit["views"]["lef"]["layers"]:
        pli, tli = ly.find_layer(*lay["pin"]), ly.find_layer(*lay["label"])
        if pli is None or tli is None:
            continue
        shapes = kdb.Region(top.begin_shapes_rec(pli)).merged()
        texts = kdb.Texts(top.begin_shapes_rec(tli))
        for t in texts.each():
            if t.string in pins:
                q = t.trans.disp
                hit = shapes.interacting(kdb.Region(kdb.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1)))
                key = (t.string, lay["lef"])
                out[key] = out.get(key, kdb.Region()) + hit
    return out


def lef_regions(lef: dict, dbu: float) -> dict:
    out = {}
    for pin, p in lef["pins"].items():
        for layer, kind, c in p["shapes"]:
            r = out.setdefault((pin, layer), kdb.Region())
            if kind == "RECT":
                r.insert(kdb.DBox(*c).to_itype(dbu))
            else:
                r.insert(kdb.DPolygon([kdb.DPoint(c[i], c[i + 1]) for i in range(0, len(c), 2)]).to_itype(dbu))
    return out


# ------------------------------------------------------------------------------------ LEF
def test_lef_size_is_the_drawn_boundary(made):
    b, v = made["built"], made["views"]
    lef = V.read_lef(v.files["lef"])
    ly = kdb.Layout()
    ly.read(str(b.gds))
    bb = ly.cell(b.cell).dbbox()
    assert lef["size"] == pytest.approx((bb.width(), bb.height()), abs=1e-3)
    assert lef["origin"] == pytest.approx((-bb.left, -bb.bottom), abs=1e-3)
    assert lef["size"][0] * lef["size"][1] == pytest.approx(b.areas["block"], rel=1e-4)
    assert lef["obs"], "no obstructions written"


def test_lef_pin_shapes_are_the_gds_pin_shapes(made):
    kit, b, v = made["kit"], made["built"], made["views"]
    lef = V.read_lef(v.files["lef"])
    pins = v.manifest["pins"]
    gds = gds_pin_regions(kit, b.gds, b.cell, pins)
    got = lef_regions(lef, 0.001)
    assert {p for p, _ in gds} == set(pins)
    assert set(got) == set(gds)
    for key, r in gds.items():
        assert (r.merged() ^ got[key].merged()).is_empty(), f"LEF pin shapes of {key} differ from the GDS"
    want = {"IN": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL"), "VDDL": ("INOUT", "POWER"),
            "VDDH": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    for p in pins:
        assert (lef["pins"][p]["direction"], lef["pins"][p]["use"]) == want[p]


def test_lef_reads_back_in_klayout(made):
    """KLayout's own LEF reader (an independent parser): its macro outline is the GDS boundary and
    its PIN shapes are the GDS pin shapes, layer by layer."""
    kit, b, v = made["kit"], made["built"], made["views"]
    ly = kdb.Layout()
    ly.read(str(v.files["lef"]))
    macro = ly.cell(b.cell)
    assert macro is not None
    g = kdb.Layout()
    g.read(str(b.gds))
    assert macro.dbbox() == g.cell(b.cell).dbbox()
    gds = gds_pin_regions(kit, b.gds, b.cell, v.manifest["pins"])
    for lay in {layer for _, layer in gds}:
        li = ly.find_layer(kdb.LayerInfo(f"{lay}.PIN"))
        assert li is not None, f"no {lay}.PIN in KLayout's reading"
        got = kdb.Region(macro.begin_shapes_rec(li)).merged()
        want = kdb.Region()
        for (_, l2), r in gds.items():
            if l2 == lay:
                want += r
        assert (got ^ want.merged()).is_empty(), f"{lay}: pin shapes differ after KLayout's LEF reader"


def test_lef_check_catches_a_moved_pin(made, tmp_path):
    """The comparison above fails when a pin shape is off by one grid step."""
    kit, b, v = made["kit"], made["built"], made["views"]
    text = v.files["lef"].read_text()
    m = re.search(r"(PIN OUT.*?RECT )(\S+)", text, re.S)
    moved = text[:m.start(2)] + f"{float(m.group(2)) + 0.005:.3f}" + text[m.end(2):]
    f = tmp_path / "moved.lef"
    f.write_text(moved)
    gds = gds_pin_regions(kit, b.gds, b.cell, v.manifest["pins"])
    got = lef_regions(V.read_lef(f), 0.001)
    assert any(not (gds[k].merged() ^ got[k].merged()).is_empty() for k in gds)


# ------------------------------------------------------------------------------------ pins everywhere
def _pin_sets(kit, topo, files, extra_netlists=()):
    sets = {"symbol": sym_pins(files["sym"])}
    net = V.xschem_netlist(kit, files["sch"], files["sch"].parent / "_xschem")
    sets["schematic (xschem netlist)"] = V.subckt_pins(net.read_text())[1]
    sets["LEF"] = list(V.read_lef(files["lef"])["pins"])
    sets["Verilog"] = verilog_ports(files["v"])
    for k, f in files.items():
        if k.startswith("lib_"):
            lib = V.read_liberty(f)
            sets[f"Liberty {f.name}"] = lib["pins"] + lib["pg_pins"]
    for label, text in extra_netlists:
        sets[label] = V.subckt_pins(text)[1]
    return sets


def test_pin_names_agree_across_views(made):
    kit, topo, b, v = made["kit"], made["topo"], made["built"], made["views"]
    extra = [("LVS schematic netlist (" + netlist_path(kit.name, topo).name + ")", netlist_path(kit.name, topo).read_text()),
             ("extracted layout netlist", made["ext"].text)]
    if b.extra.get("cdl"):
        extra.append(("LVS CDL", Path(b.extra["cdl"]).read_text()))
    sets = _pin_sets(kit, topo, v.files, extra)
    want = sets["LVS schematic netlist (" + netlist_path(kit.name, topo).name + ")"]
    for label, pins in sets.items():
        assert sorted(pins) == sorted(want), f"{label}: pins {pins}, the LVS netlist has {want}"
    # the order matters where a view is used positionally: symbol and schematic follow the subckt
    assert sets["symbol"] == want and sets["schematic (xschem netlist)"] == want


# ------------------------------------------------------------------------------------ xschem
def test_xschem_netlist_matches_the_block_netlist(made, tmp_path):
    kit, topo, v = made["kit"], made["topo"], made["views"]
    net = V.xschem_netlist(kit, v.files["sch"], tmp_path).read_text()
    ref = netlist_path(kit.name, topo).read_text()
    assert render_block(kit, made["rec"]) == ref, "netlists/ .spice is not the record's rendering"
    devs = V.instances(kit, ref)
    assert devs and set(devs) == set(V.instances(kit, net))
    assert V.compare_netlists(kit, ref, net) == []


def test_xschem_comparison_catches_a_changed_device(made, tmp_path):
    kit, topo, v = made["kit"], made["topo"], made["views"]
    ref = netlist_path(kit.name, topo).read_text()
    sch = v.files["sch"].read_text()
    wkey = kit["views"]["xschem"]["params"]["w"]
    bad = re.sub(rf"( {wkey}=)(\d+(?:\.\d+)?)", lambda m: m.group(1) + f"{float(m.group(2)) * 1.1:g}", sch, count=1)
    swapped = re.sub(r"(\{lab_pin\.sym\}[^{]*\{name=l_\w+_G lab=)(\w+)", r"\1VSS", bad, count=1)
    f = tmp_path / v.files["sch"].name
    f.write_text(swapped)
    probs = V.compare_netlists(kit, ref, V.xschem_netlist(kit, f, tmp_path / "n").read_text())
    assert any(f" {wkey.lower()}=" in p for p in probs) and any("nets" in p for p in probs), probs


# ------------------------------------------------------------------------------------ Verilog
def test_verilog_testbench_passes(made, tmp_path):
    v = made["views"]
    ok, out = V.run_verilog_tb(v.files["v"], v.files["tb"], tmp_path)
    assert ok, out
    src = v.files["v"].read_text()
    assert re.search(r"TPLH = (\S+);", src).group(1) == f"{v.tplh:.4f}"
    assert v.tplh > 0 and v.tphl > 0


def test_verilog_testbench_fails_a_model_without_supply_check(made, tmp_path):
    v = made["views"]
    broken = v.files["v"].read_text().replace("supplies_on ? out_delayed : 1'bx", "out_delayed")
    m = tmp_path / "broken.v"
    m.write_text(broken)
    ok, out = V.run_verilog_tb(m, v.files["tb"], tmp_path)
    assert not ok and "FAIL" in out


# ------------------------------------------------------------------------------------ Liberty
def test_liberty_interior_point_agrees_with_a_direct_bench(made):
    kit, topo, v = made["kit"], made["topo"], made["views"]
    lib = V.read_liberty(v.files["lib_typical"])
    xs, ys = lib["index_1"], lib["index_2"]
    assert len(xs) >= 3 and len(ys) >= 3
    x = (xs[0] + xs[1]) / 2 + 0.1 * (xs[1] - xs[0])          # inside a cell, on no grid line
    y = (ys[1] + ys[2]) / 2 - 0.1 * (ys[2] - ys[1])
    assert x not in xs and y not in ys
    typ = load_spec().corners("typical")[0]
    blk = made["dir"] / "work" / "block_extracted.spice"
    direct = V.characterise(kit, topo, blk, [typ], [x], [y], made["dir"] / "direct", leakage=False, jobs=3)[0]
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        interp = V.bilinear(xs, ys, lib["tables"][t], x, y)
        sim = direct.tables[t][0][0]
        assert interp == pytest.approx(sim, rel=TOL), f"{t} at slew {x:.3g} ns, load {y:.3g} pF"


def test_liberty_corners_leakage_and_capacitance(made):
    v = made["views"]
    libs = {k[4:]: V.read_liberty(f) for k, f in v.files.items() if k.startswith("lib_")}
    assert set(libs) == {"typical", "slow", "fast"}
    for lib in libs.values():
        assert set(lib["leakage"]) == {"lo", "hi"} and all(x > 0 for x in lib["leakage"].values())
        assert lib["cin"] and lib["cin"] > 0
        for t in lib["tables"].values():
            assert len(t) == len(lib["index_1"]) and all(len(r) == len(lib["index_2"]) for r in t)
    # physics: the slow corner is slower than typical, the fast one faster, at every table point
    for t in ("cell_rise", "cell_fall"):
        s, m, f = (libs[k]["tables"][t] for k in ("slow", "typical", "fast"))
        assert all(a > b > c for ra, rb, rc in zip(s, m, f) for a, b, c in zip(ra, rb, rc))
    # delay grows with load along every row
    for r in libs["typical"]["tables"]["cell_rise"]:
        assert r == sorted(r)


# ------------------------------------------------------------------------------------ committed views
@pytest.mark.parametrize("kit_name", KITS)
def test_committed_views_are_current(kit_name, tmp_path):
    """views/<kit>/ as committed: its pins agree everywhere, its schematic netlists to the committed
    block netlist (fails when the record changed and the views were not made again), its testbench
    passes."""
    d = ROOT / "views" / kit_name
    if not (d / "views.json").exists():
        pytest.skip(f"no committed views for {kit_name}")
    kit = load_kit(kit_name)
    man = json.loads((d / "views.json").read_text())
    topo = man["topology"]
    files = {k: d / f for k, f in man["files"].items()}
    # netlist into tmp (keep the committed folder clean)
    sch = tmp_path / files["sch"].name
    sch.write_text(files["sch"].read_text())
    files = {**files, "sch": sch}
    ref = netlist_path(kit_name, topo).read_text()
    sets = _pin_sets(kit, topo, files, [("LVS schematic netlist", ref)])
    for label, pins in sets.items():
        assert sorted(pins) == sorted(man["pins"]), f"{label}: {pins}"
    assert V.compare_netlists(kit, ref, V.xschem_netlist(kit, sch, tmp_path / "n").read_text()) == [], \
        f"views/{kit_name} are stale: run python -m zapshift views --kit {kit_name} --topology {topo}"
    assert man["record_hash"] == V.record_hash(kit, load_record(kit, topo)), \
        f"views/{kit_name} were made from another record: run python -m zapshift views --kit {kit_name} --topology {topo}"
    ok, out = V.run_verilog_tb(files["v"], files["tb"], tmp_path)
    assert ok, out


def test_datasheet_weak_points_skip_rows_held_elsewhere():
    """A row measured as information only at this kit point (spec 'hold_at', e.g. vstress at
    3.3 V) is labelled so in the datasheet's table and is never listed as a weak point."""
    from zapshift.datasheet import _verdict, weakest
    from zapshift.pex import corner_verdict
    from zapshift.spec import load_spec
    at3 = load_spec().at("sky130")          # as datasheet.spec_rows labels a row held elsewhere only
    rows = [{"id": "trf", "rel": 0.08, "info": None, "ok": True},
            {"id": "vstress", "rel": -0.11, "info": corner_verdict(at3.row("vstress"), 112.0), "ok": True},
            {"id": "duty", "rel": -0.02, "info": None, "ok": False},
            {"id": "energy", "rel": 0.09, "info": None, "ok": True}]
    assert [r["id"] for r in weakest(rows)] == ["duty", "trf", "energy"]
    assert _verdict(rows[1]) == "info (held at sky130_5v only)"
    assert _verdict(rows[0]) == "PASS" and _verdict(rows[2]) == "FAIL"
