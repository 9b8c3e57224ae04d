"""Designer views of the enable variants (issue 14, item 4): zapshift/views.py on blocks with the
pins IN EN OUT VDDL VDDH VSS.

- fast (no simulator): the pin function, leakage plan and Liberty/Verilog writers take their pins,
  arcs and states from data (netlist.BLOCK_PINS, views.PIN_FUNCTION), the plain block's stay as
  they were; the Verilog EN testbench passes the model and fails models that ignore EN, its delay
  or the supply check;
- fresh (per kit, the committed enable variant): layout, C-only extraction, views at the typical
  corner into a temporary folder: pins agree across symbol, schematic, LEF, Verilog, Liberty, the
  LVS netlist and the extraction; the schematic netlists to the block netlist; LEF SIZE is the
  drawn boundary; the testbench passes; the Liberty EN arc agrees with the enable bench (ten_typ)
  run on the same extracted block;
- committed views/<kit>/views_<topology>.json and its files: current against the record, the same
  checks, three Liberty corners with the EN arc in each.
"""
import json
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from zapshift import ROOT, VARIANT_TOPOLOGIES
from zapshift import views as V
from zapshift.kit import load_kit
from zapshift.netlist import BLOCK_PINS, load_record, netlist_path, render_block

from .test_views import _pin_sets, gds_pin_regions, lef_regions, sym_pins, verilog_ports

# the enable variant each kit's views are made for (the smallest passing one, issue 14 item 4)
VARIANTS = {"sg13g2": "split_input_en", "sky130": "cross_coupled_en"}
EN_PINS = ["IN", "EN", "OUT", "VDDL", "VDDH", "VSS"]
TOL = 0.05
needs_iverilog = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                    reason="needs Icarus Verilog")


def committed(kit_name):
    return ROOT / "views" / kit_name / V.manifest_name(VARIANTS[kit_name])


# ------------------------------------------------------------------------------------ fast
def test_pins_and_function_come_from_data():
    for t, pins in BLOCK_PINS.items():
        ins = V.input_pins(pins)
        assert ins[0] == "IN"
        assert ins == (["IN", "EN"] if t in VARIANT_TOPOLOGIES else ["IN"]), t
    assert V.out_function(EN_PINS) == "IN & EN" and V.out_function(EN_PINS, True) == "!(IN & EN)"
    assert V.out_function(BLOCK_PINS["wilson"]) == "IN"
    assert V.manifest_name("split_input") == "views.json"
    assert V.manifest_name("split_input_en") == "views_split_input_en.json"
    # EN low forces the IN = 0 state whatever IN
    assert [V.out_level({"IN": i, "EN": 0}) for i in (0, 1)] == [False, False]
    assert V.out_level({"IN": 1, "EN": 1}) and not V.out_level({"IN": 1, "EN": 1}, invert=True)



def test_an_input_pin_without_a_function_stops(monkeypatch):
    from zapshift import ZapError
    monkeypatch.setitem(V.PIN_ROLE, "SEL", ("input", "signal"))
    with pytest.raises(ZapError, match="PIN_FUNCTION"):
        V.input_pins(["IN", "SEL", "OUT"])
    monkeypatch.setitem(V.PIN_FUNCTION, "SEL", "data")
    with pytest.raises(ZapError, match="one data input"):
        V.input_pins(["IN", "SEL", "OUT"])


def test_leakage_plan_visits_every_state_once_and_keeps_the_plain_windows():
    plain = V.leakage_plan(BLOCK_PINS["cross_coupled"])
    # the plain block's leakage run as it was: IN high 100..400 ns, low after, 700 ns
    assert [(s["key"], round(s["t0"] * 1e9), round(s["t1"] * 1e9)) for s in plain["states"]] == [
        ("hi", 300, 400), ("lo", 600, 700)]
    assert round(plain["stop"] * 1e9) == 700
    en = V.leakage_plan(EN_PINS)
    keys = [s["key"] for s in en["states"]]
    assert sorted(keys) == ["in0_en0", "in0_en1", "in1_en0", "in1_en1"]
    # the PULSE sources give each state's levels throughout its measuring window
    for s in en["states"]:
        for src in en["sources"]:
            pin = src["node"].upper()
            for t in (s["t0"] + 1e-9, s["t1"] - 1e-9):
                ph = (t - src["td"]) % src["per"]
                high = t >= src["td"] and ph < src["pw"]
                assert high == bool(s["levels"][pin]), (s["key"], pin, t)


def _fake_char(pin, scale=1.0):
    sl, ld = [0.1, 0.5, 1.5], [1.0, 2.0, 3.0]
    tab = {k: [[scale * (1 + 0.1 * i + 0.2 * j) for j in range(3)] for i in range(3)]
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    from zapshift.spec import load_spec
    return V.Char(load_spec().corners("typical")[0], 1.2, 3.3, sl, ld, tab, 0.005 * scale, 0.006 * scale, pin=pin)


def test_liberty_writer_and_reader_for_an_enable_block(tmp_path):
    kit = load_kit("sg13g2")
    ch = _fake_char("IN")
    ch.arcs = {"EN": _fake_char("EN", 2.0)}
    ch.leakage = {"in0_en0": 1.0, "in0_en1": 2.0, "in1_en0": 3.0, "in1_en1": 4.0}
    f = V.write_liberty(kit, "split_input_en", EN_PINS, ch, 100.0, tmp_path / "x.lib", libname="x")
    lib = V.read_liberty(f)
    assert lib["pins"] == ["IN", "EN", "OUT"] and lib["pg_pins"] == ["VDDL", "VDDH", "VSS"]
    assert lib["function"] == "IN & EN" and lib["enable_pins"] == ["EN"]
    assert lib["caps"] == {"IN": pytest.approx(0.0055), "EN": pytest.approx(0.011)}
    assert set(lib["arcs"]) == {"IN", "EN"} and lib["when"] == {"IN": "EN", "EN": "IN"}
    assert lib["arcs"]["EN"]["cell_rise"][2][2] == pytest.approx(2 * 1.6)
    assert lib["tables"] == lib["arcs"]["IN"]
    assert lib["leakage"] == ch.leakage
    assert "cell_leakage_power : 2.5000" in f.read_text()
    # a missing arc or state stops with a message
    ch.arcs = {}
    with pytest.raises(Exception, match="EN"):
        V.write_liberty(kit, "split_input_en", EN_PINS, ch, 100.0, tmp_path / "y.lib", libname="y")


def test_plain_liberty_and_verilog_unchanged(tmp_path):
    """The plain block's Liberty (leakage 'lo'/'hi', function IN, one arc, no when) and Verilog model
    (the committed winner's text) are what they were."""
    kit = load_kit("sg13g2")
    ch = _fake_char("IN")
    ch.leakage = {"lo": 1.0, "hi": 2.0}
    pins = BLOCK_PINS["split_input"]
    t = V.write_liberty(kit, "split_input", pins, ch, 10.0, tmp_path / "p.lib", libname="p").read_text()
    assert 'when : "!IN" ;' in t and 'when : "IN" ;' in t and t.index('"!IN"') < t.index('"IN" ;')
    assert t.count("timing ()") == 1 and "sdf_cond" not in t and 'function : "IN" ;' in t
    assert "level_shifter_enable_pin" not in t
    lib = V.read_liberty(tmp_path / "p.lib")
    assert lib["leakage"] == {"lo": 1.0, "hi": 2.0} and lib["cin"] == pytest.approx(0.0055)
    man = ROOT / "views" / "sg13g2" / "views.json"
    if man.exists():
        m = json.loads(man.read_text())
        ref = ROOT / "views" / "sg13g2" / m["files"]["v"]
        d = m["verilog_delay_ns"]
        first = ref.read_text().splitlines()[0][3:]
        got = V.write_verilog(m["topology"], m["pins"], d["rise"], d["fall"], tmp_path / "p.v", note=first)
        assert got.read_text() == ref.read_text()


@needs_iverilog
@pytest.mark.parametrize("invert", [False, True])
def test_verilog_en_testbench_passes_and_catches_broken_models(tmp_path, invert):
    pins = EN_PINS
    m = V.write_verilog("split_input_en", pins, 1.5, 1.8, tmp_path / "m.v", arcs={"EN": (1.7, 1.6)}, invert=invert)
    tb = V.write_verilog_tb("split_input_en", pins, tmp_path / "tb.v", invert=invert)
    ok, out = V.run_verilog_tb(m, tb, tmp_path)
    assert ok, out
    src = m.read_text()
    assert "input EN;" in src and "inout VDDL;" in src and "output OUT;" in src
    broken = {
        "ignores EN": ("(in_level & en_level)", "(in_level)"),
        "EN x gives a level": ("? 1'bx : (in_level", "? 1'b0 : (in_level"),
        "IN delays on EN edges": ("      d = (target === 1'b1) ? TEN_LH : (target === 1'b0) ? TEN_HL",
                                  "      d = (target === 1'b1) ? TPLH : (target === 1'b0) ? TPHL"),
        "no supply check": ("supplies_on ? out_r", "1'b1 ? out_r"),
        "wrong polarity": ("^ INVERT;", "^ ~INVERT;"),
    }
    for what, (a, b) in broken.items():
        assert a in src, what
        f = tmp_path / "broken.v"
        f.write_text(src.replace(a, b))
        ok, out = V.run_verilog_tb(f, tb, tmp_path)
        assert not ok and "FAIL" in out, what


# ------------------------------------------------------------------------------------ fresh views
@pytest.fixture(scope="module", params=sorted(VARIANTS))
def made(request, tmp_path_factory):
    from zapshift.layout import build
    from zapshift.pex import extract
    kit = load_kit(request.param)
    topo = VARIANTS[kit.name]
    rec = load_record(kit, topo)
    d = tmp_path_factory.mktemp(f"views_en_{kit.name}")
    built = build(kit, topo, rec=rec, outdir=d / "layout")
    ext = extract(kit, built, "c", d / "pex")
    v = V.make_views(kit, topo, built, ext.text, rec=rec, outdir=d / "views", workdir=d / "work", jobs=2,
                     corners=["typical"])
    return {"kit": kit, "topo": topo, "rec": rec, "built": built, "ext": ext, "views": v, "dir": d}


def test_fresh_pin_names_agree_across_views(made):
    kit, topo, b, v = made["kit"], made["topo"], made["built"], made["views"]
    lvs = netlist_path(kit.name, topo).read_text()
    extra = [("LVS schematic netlist", lvs), ("extracted layout netlist", made["ext"].text)]
    if b.extra.get("cdl"):
        extra.append(("LVS CDL", Path(b.extra["cdl"]).read_text()))
    sets = _pin_sets(kit, topo, v.files, extra)
    assert V.subckt_pins(lvs)[1] == EN_PINS == BLOCK_PINS[topo] == v.manifest["pins"]
    for label, pins in sets.items():
        assert sorted(pins) == sorted(EN_PINS), f"{label}: pins {pins}"
    assert sets["symbol"] == EN_PINS and sets["schematic (xschem netlist)"] == EN_PINS
    assert verilog_ports(v.files["v"]) == EN_PINS
    lef = V.read_lef(v.files["lef"])
    assert (lef["pins"]["EN"]["direction"], lef["pins"]["EN"]["use"]) == ("INPUT", "SIGNAL")
    assert re.search(r"B 5 \S+ \S+ \S+ \S+ \{name=EN dir=in\}", v.files["sym"].read_text())


def test_fresh_schematic_netlists_to_the_block_netlist(made, tmp_path):
    kit, topo, v = made["kit"], made["topo"], made["views"]
    ref = netlist_path(kit.name, topo).read_text()
    assert render_block(kit, made["rec"]) == ref
    net = V.xschem_netlist(kit, v.files["sch"], tmp_path).read_text()
    devs = V.instances(kit, ref)
    assert {"XMNA2", "XMPA2"} <= set(devs) and set(devs) == set(V.instances(kit, net))
    assert devs["XMNA2"].pins[1] == "EN" and V.instances(kit, net)["XMNA2"].pins[1] == "EN"
    assert V.compare_netlists(kit, ref, net) == []
    # ... and the comparison sees EN's gate moved to IN
    bad = re.sub(r"(\{name=l_XMNA2_G lab=)EN\}", r"\1IN}", v.files["sch"].read_text())
    assert bad != v.files["sch"].read_text()
    f = tmp_path / "bad" / v.files["sch"].name
    f.parent.mkdir()
    f.write_text(bad)
    probs = V.compare_netlists(kit, ref, V.xschem_netlist(kit, f, tmp_path / "badnet").read_text())
    assert any(p.startswith("XMNA2: nets") for p in probs), probs


def test_fresh_lef_size_is_the_drawn_boundary_and_pins_are_the_gds_pins(made):
    kit, b, v = made["kit"], made["built"], made["views"]
    lef = V.read_lef(v.files["lef"])
    ly = kdb.Layout()
    ly.read(str(b.gds))
    bb = ly.cell(b.cell).dbbox()
    assert lef["size"] == pytest.approx((bb.width(), bb.height()), abs=1e-3)
    assert lef["origin"] == pytest.approx((-bb.left, -bb.bottom), abs=1e-3)
    assert lef["size"][0] * lef["size"][1] == pytest.approx(b.areas["block"], rel=1e-4)
    assert lef["obs"]
    gds = gds_pin_regions(kit, b.gds, b.cell, EN_PINS)
    got = lef_regions(lef, 0.001)
    assert {p for p, _ in gds} == set(EN_PINS) and set(got) == set(gds)
    for key, r in gds.items():
        assert (r.merged() ^ got[key].merged()).is_empty(), key
    # the committed LEF is the same abstract (the layout is made from the same record)
    c = committed(kit.name)
    if c.exists():
        lef_c = V.read_lef(c.parent / json.loads(c.read_text())["files"]["lef"])
        assert lef_c["size"] == pytest.approx(lef["size"], abs=1e-3)
        assert lef_c["pins"] == lef["pins"]


@needs_iverilog
def test_fresh_verilog_en_testbench_passes(made, tmp_path):
    v = made["views"]
    ok, out = V.run_verilog_tb(v.files["v"], v.files["tb"], tmp_path)
    assert ok, out
    src = v.files["v"].read_text()
    r, f = v.arcs["EN"]
    assert re.search(r"TEN_LH = (\S+);", src).group(1) == f"{r:.4f}"
    assert re.search(r"TEN_HL = (\S+);", src).group(1) == f"{f:.4f}"
    assert 0 < r < 10 and 0 < f < 10
    broken = tmp_path / "broken.v"
    broken.write_text(src.replace("(in_level & en_level)", "(in_level)"))
    ok, out = V.run_verilog_tb(broken, v.files["tb"], tmp_path)
    assert not ok and "FAIL" in out


def test_fresh_liberty_has_the_en_pin_its_arc_and_every_state(made):
    v = made["views"]
    lib = V.read_liberty(v.files["lib_typical"])
    assert lib["pins"] == ["IN", "EN", "OUT"] and lib["enable_pins"] == ["EN"]
    assert lib["function"] == "IN & EN"
    assert all(lib["caps"][p] > 0 for p in ("IN", "EN"))
    assert set(lib["arcs"]) == {"IN", "EN"}
    for pin, tabs in lib["arcs"].items():
        for t in tabs.values():
            assert len(t) == len(lib["index_1"]) and all(len(r) == len(lib["index_2"]) for r in t)
            assert all(x > 0 for r in t for x in r)
        for r in tabs["cell_rise"]:
            assert r == sorted(r), pin                     # delay grows with load
    assert set(lib["leakage"]) == {"in0_en0", "in0_en1", "in1_en0", "in1_en1"}
    assert all(x > 0 for x in lib["leakage"].values())
    man = v.manifest
    assert man["verilog_delay_ns"]["arcs"]["EN"]["rise"] == pytest.approx(v.arcs["EN"][0], abs=1e-4)
    assert man["liberty"]["typical"]["arcs"]["EN"]["cin_pf"] == pytest.approx(lib["caps"]["EN"], abs=1e-5)
    assert (made["dir"] / "views" / V.manifest_name(made["topo"])).exists()
    assert not (made["dir"] / "views" / "views.json").exists()


@pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")
def test_fresh_liberty_en_arc_agrees_with_the_enable_bench(made):
    """ten_typ (templates/benches/enable.cir.j2: IN high, EN toggled with 100 ps edges = 80 ps
    10-90 %, the spec load) on the same extracted block: the worse EN edge of the Liberty EN arc,
    read at that slew and load, within 5 %."""
    from zapshift.sim import simulate
    from .test_enable import typical_spec
    kit, topo, v = made["kit"], made["topo"], made["views"]
    res = simulate(kit, topo, rec=made["rec"], ci=True, mc_runs=0, rows=["ten_typ"], jobs=2, quiet=True,
                   spec=typical_spec(), outdir=made["dir"] / "sim_en", view="extracted",
                   block_text=made["ext"].text, waves=False)
    rr = next(r for r in res.rows if r.row.id == "ten_typ")
    _, bench = rr.worst()
    assert bench is not None and rr.ok
    lib = V.read_liberty(v.files["lib_typical"])
    load = v.manifest["verilog_delay_ns"]["load_pf"]
    en = lib["arcs"]["EN"]
    lib_ten = max(V.bilinear(lib["index_1"], lib["index_2"], en[t], 0.08, load) for t in ("cell_rise", "cell_fall"))
    assert lib_ten == pytest.approx(bench, rel=TOL), (lib_ten, bench)


# ------------------------------------------------------------------------------------ committed views
@pytest.mark.parametrize("kit_name", sorted(VARIANTS))
def test_committed_enable_views_are_current(kit_name, tmp_path):
    mp = committed(kit_name)
    if not mp.exists():
        pytest.skip(f"no committed enable views for {kit_name}")
    kit = load_kit(kit_name)
    d = mp.parent
    man = json.loads(mp.read_text())
    topo = man["topology"]
    assert topo == VARIANTS[kit_name] and man["pins"] == EN_PINS == BLOCK_PINS[topo]
    assert man["record_hash"] == V.record_hash(kit, load_record(kit, topo)), \
        f"views/{kit_name} were made from another record: python -m zapshift views --kit {kit_name} --topology {topo}"
    files = {k: d / f for k, f in man["files"].items()}
    assert all(f.exists() for f in files.values())
    sch = tmp_path / files["sch"].name
    sch.write_text(files["sch"].read_text())
    files = {**files, "sch": sch}
    ref = netlist_path(kit_name, topo).read_text()
    sets = _pin_sets(kit, topo, files, [("LVS schematic netlist", ref)])
    for label, pins in sets.items():
        assert sorted(pins) == sorted(EN_PINS), f"{label}: {pins}"
    assert sym_pins(files["sym"]) == EN_PINS
    assert V.compare_netlists(kit, ref, V.xschem_netlist(kit, sch, tmp_path / "n").read_text()) == []
    lef = V.read_lef(files["lef"])
    x0, y0, x1, y1 = man["boundary_um"]
    assert lef["size"] == pytest.approx((x1 - x0, y1 - y0), abs=1e-3)
    assert lef["size"][0] * lef["size"][1] == pytest.approx(man["areas_um2"]["block"], rel=1e-4)
    if shutil.which("iverilog"):
        ok, out = V.run_verilog_tb(files["v"], files["tb"], tmp_path)
        assert ok, out
    libs = {k[4:]: V.read_liberty(f) for k, f in files.items() if k.startswith("lib_")}
    assert set(libs) == {"typical", "slow", "fast"}
    for lib in libs.values():
        assert set(lib["arcs"]) == {"IN", "EN"} and lib["enable_pins"] == ["EN"]
        assert len(lib["leakage"]) == 4 and all(x > 0 for x in lib["leakage"].values())
        assert all(lib["caps"][p] > 0 for p in ("IN", "EN"))
    for pin in ("IN", "EN"):                       # slow > typical > fast at every point, both arcs
        for t in ("cell_rise", "cell_fall"):
            s, m, f = (libs[k]["arcs"][pin][t] for k in ("slow", "typical", "fast"))
            assert all(a > b > c for ra, rb, rc in zip(s, m, f) for a, b, c in zip(ra, rb, rc)), (pin, t)
    # the enable bench's figures on the extracted block, as the views step measured them
    ten = man["bench_rows_extracted"]["ten_typ"]
    assert ten["pass"] and 0 < ten["value"] <= ten["limit"]
    assert man["verilog_delay_ns"]["arcs"]["EN"]["rise"] > 0
    # the winner's manifest is untouched by the variant
    win = d / "views.json"
    if win.exists():
        assert json.loads(win.read_text())["topology"] != topo


def test_bench_rows_report_the_enable_rows_and_their_verdict():
    """The manifest's enable rows: worst point, figure, pass/fail as the spec holds them."""
    from types import SimpleNamespace
    from zapshift.sim import RowResult
    from zapshift.spec import load_spec
    spec = load_spec()
    rows = [RowResult(spec.row("ten_typ"), {"tt": 2.0}), RowResult(spec.row("en_hold"), {"fs": 14.4}),
            RowResult(spec.row("tpd_typ"), {"tt": 1.0})]
    got = V.bench_rows(SimpleNamespace(rows=rows), only_enable=True)
    assert set(got) == {"ten_typ", "en_hold"}
    assert got["ten_typ"]["pass"] and got["ten_typ"]["value"] == 2.0 and got["ten_typ"]["limit"] == 3.0
    assert not got["en_hold"]["pass"] and got["en_hold"]["point"] == "fs"
    assert "tpd_typ" in V.bench_rows(SimpleNamespace(rows=rows))
