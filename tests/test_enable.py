"""Enable variants and polarity in the benches (issue 14, items 2, 3, 5, 6).

- EN held low keeps OUT at VSS through both supply orders (real ngspice runs, sky130 cross_coupled_en);
- a planted enable gate that ignores EN (tests/cases/cross_coupled_en_gate_tied.spice.j2) FAILS the
  enable rows;
- an inverted record (tests/cases/sky130_cross_coupled_inv.yaml) is measured with the inverted
  expectation, and the non-inverted expectation would fail it;
- the variant's LVS netlist and its extracted devices hold the EN gate devices;
- bad input (unknown topology, an enable row asked of a block without EN, bad spec fields, a step
  that takes no variants) stops with one ZapError naming the file and field.
The slow parts run one corner (typical) through a spec whose rows are narrowed to it."""
import copy
import shutil
from pathlib import Path

import pytest

from zapshift import TOPOLOGIES, VARIANT_TOPOLOGIES, ZapError, build_dir
from zapshift.kit import load_kit
from zapshift.netlist import BLOCK_PINS, load_record, render, render_block
from zapshift.spec import load_spec

from .conftest import CASES

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")
EN_ROWS = ["ten_typ", "ten_worst", "en_hold", "istatic_en"]


def typical_spec():
    """The spec with every bench row held at typical only (one corner: fast tests)."""
    s = copy.deepcopy(load_spec())
    for r in s.rows:
        if r.bench:
            r.condition = "typical"
            r.extra.pop("inform", None)
    return s


def run(kit_name, topology, tag, rows, rec=None, block_text=None, jobs=3):
    from zapshift.sim import simulate
    kit = load_kit(kit_name)
    return simulate(kit, topology, rec=rec, ci=True, mc_runs=0, rows=rows, jobs=jobs, quiet=True,
                    spec=typical_spec(), outdir=build_dir(kit_name, topology) / f"test_enable_{tag}",
                    view="extracted" if block_text else "schematic", block_text=block_text, waves=False)


# ------------------------------------------------------------------ fast: planning, pins, bad input
def test_enable_rows_apply_to_enable_blocks_only():
    from zapshift.sim import block_io, plan
    spec = load_spec()
    for r in EN_ROWS:
        row = spec.row(r)
        assert row.extra["applies_to"] == "enable" and row.extra["reason"].strip()
    assert spec.row("ten_typ").limit == spec.row("tpd_typ").limit
    assert spec.row("ten_worst").limit == spec.row("tpd_worst").limit
    assert spec.row("istatic_en").limit == spec.row("istatic").limit == 10.0
    assert spec.row("en_hold").limit == 10.0 and spec.row("en_hold").unit == "%"
    for t in TOPOLOGIES:
        _, feeds = plan(spec, True, 0, bio=block_io(t))
        assert not set(feeds) & set(EN_ROWS), t
    for t in VARIANT_TOPOLOGIES:
        bio = block_io(t)
        assert bio.enable and bio.nodes == ["in", "en", "out", "vddl", "vddh", "0"]
        jobs, feeds = plan(spec, True, 0, bio=bio)
        assert set(EN_ROWS) <= set(feeds), t
        hold = [j for j in jobs if j.bench == "enable_off"]
        assert {(j.ctx["first"], j.ctx["state"]) for j in hold} == {
            (f, s) for f in ("vddl", "vddh") for s in ("lo", "hi", "tog")}
        st = next(j for j in jobs if j.bench == "static_en").ctx["states"]
        assert {(s["vin"], s["ven"]) for s in st} == {(0, 0), (0, 1), (1, 0), (1, 1)}
        assert [s["high"] for s in st if s["ven"] == 0] == [False, False]


def test_regular_benches_hold_en_at_vddl_and_connect_by_the_block_pins(tmp_path):
    """The transient, static and start-up decks of an enable block drive EN at VDDL and connect the
    block by its own pin order; a plain block's decks have no EN at all."""
    from zapshift.sim import FORMS, block_io, static_states
    from zapshift.spec import load_spec
    kit = load_kit("sky130")
    c = load_spec().corners("typical")[0]
    f = FORMS["short"]
    for t, want in (("cross_coupled_en", "XDUT in en out vddl vddh 0 cross_coupled_en"),
                    ("cross_coupled", "XDUT in out vddl vddh 0 cross_coupled")):
        bio = block_io(t)
        for bench, ctx in (("transient", {}), ("static", {"states": static_states("static", bio)}),
                           ("startup", {"first": "vddh", "state": "hi", "ramp": 1e-7})):
            text = render(kit, f"benches/{bench}.cir.j2", topology=t, block=tmp_path / "b.spice", cload="2p",
                          corner=c, vddl=1.8, vddh=3.3, mc=None, name="x", per_cycle=[], form="short",
                          periods=f["periods"], toggled=False, tstep=f["tstep"], waves=False, io=bio, stress={}, **ctx)
            assert want in text, (t, bench)
            ven = [ln for ln in text.splitlines() if ln.startswith(("VEN ", "alter VEN"))]
            if not bio.enable:
                assert not ven and " en " not in text
            elif bench == "static":                          # set per state: EN at VDDL in both
                assert ven[1:] == ["alter VEN dc = 1.8"] * 2, ven
            else:
                assert len(ven) == 1 and ("1.8" in ven[0] or "PWL" in ven[0]), (bench, ven)


def test_unknown_topology_and_enable_row_of_a_plain_block_stop_with_one_message():
    from zapshift.sim import simulate
    kit = load_kit("sky130")
    with pytest.raises(ZapError, match=r"unknown topology 'no_such_block': zapshift/netlist.py field BLOCK_PINS"):
        simulate(kit, "no_such_block", mc_runs=0, quiet=True)
    with pytest.raises(ZapError) as e:
        simulate(kit, "cross_coupled", mc_runs=0, rows=["en_hold"], quiet=True)
    msg = str(e.value)
    assert "spec/spec.yaml" in msg and "rows[en_hold].applies_to" in msg and "no EN" in msg
    # a record of another topology handed in for a variant
    with pytest.raises(ZapError, match=r"field 'topology' is 'cross_coupled', expected 'cross_coupled_en'"):
        simulate(kit, "cross_coupled_en", rec=load_record(kit, "cross_coupled"), mc_runs=0, quiet=True)


@pytest.mark.parametrize("case,needle", [
    ("spec_bad_applies_to.yaml", "field 'rows[ten_typ].applies_to' is 'enabled'"),
    ("spec_no_reason.yaml", "missing field 'rows[istatic_en].reason'"),
])
def test_bad_enable_rows_in_the_spec_stop_with_a_clear_message(case, needle):
    path = CASES / case
    with pytest.raises(ZapError) as e:
        load_spec(path)
    assert str(path) in str(e.value) and needle in str(e.value)


def test_en_bench_on_a_row_not_marked_enable_stops():
    from zapshift.sim import block_io, plan
    path = CASES / "spec_en_bench_unmarked.yaml"
    with pytest.raises(ZapError) as e:
        plan(load_spec(path), True, 0, bio=block_io("cross_coupled"))
    assert str(path) in str(e.value) and "rows[en_hold].applies_to" in str(e.value)


def test_cli_takes_variants_by_name_only(capsys):
    from zapshift.__main__ import VARIANT_STEPS, main, parser
    a = parser().parse_args(["sim", "--kit", "sky130", "--topology", "wilson_en"])
    assert a.topology == "wilson_en"
    # the default run is the three plain topologies
    import zapshift.sim as sim
    seen = []
    orig = sim.cli
    try:
        sim.cli = lambda args: seen.append(list(args.topologies)) or 0
        assert main(["sim", "--kit", "sky130", "--quiet"]) == 0
    finally:
        sim.cli = orig
    assert seen == [list(TOPOLOGIES)]
    assert {"sim", "layout", "drc", "lvs", "pex", "signoff", "views"} <= set(VARIANT_STEPS)
    assert "rank" not in VARIANT_STEPS
    assert main(["rank", "--kit", "sky130", "--topology", "wilson_en"]) == 1
    err = capsys.readouterr().err
    assert "step 'rank' takes the plain topologies only" in err and "VARIANT_STEPS" in err
    with pytest.raises(SystemExit):
        main(["sim", "--topology", "no_such_block"])


# ------------------------------------------------------------------ ngspice: the enable benches
@needs_ngspice
def test_en_low_keeps_out_at_vss_in_both_supply_orders():
    """sky130 cross_coupled_en at typical: EN held low, rails in either order, IN low, high and
    toggling: OUT never rises above 10 % of VDDH; and the regular rows still pass with EN at VDDL."""
    res = run("sky130", "cross_coupled_en", "hold", ["en_hold", "ten_typ", "istatic_en", "tpd_typ", "startup"])
    assert not res.failures, res.failures
    rr = {r.row.id: r for r in res.rows}
    hold = rr["en_hold"]
    assert len(hold.values) == 6
    assert {k.split()[1] for k in hold.values} == {"vddl", "vddh"}           # both orders
    assert {k.split(", ")[1] for k in hold.values} == {"IN lo", "IN hi", "IN tog"}
    for k, v in hold.values.items():
        assert v is not None and v < 10.0, (k, v)
    assert all(r.ok for r in res.rows), [(r.row.id, r.worst()) for r in res.rows]


@needs_ngspice
def test_planted_enable_gate_that_ignores_en_fails_the_enable_rows():
    """EN's two transistors tied to VDDL: EN low no longer holds OUT at VSS (IN high drives it to
    VDDH) and no EN edge reaches OUT: en_hold and ten_typ FAIL; the regular delay row still passes
    (the fault is invisible to the benches that hold EN high)."""
    kit = load_kit("sky130")
    rec = load_record(kit, "cross_coupled_en")
    text = render(kit, "cross_coupled_en_gate_tied.spice.j2", extra_dirs=[CASES], rec=rec,
                  pins=BLOCK_PINS["cross_coupled_en"])
    body = [ln for ln in text.split(".subckt")[1].splitlines()[1:] if ln.startswith("X")]
    assert "XMNA2 NA VDDL VSS VSS" in text and not [ln for ln in body if "EN" in ln.split()[1:5]]
    res = run("sky130", "cross_coupled_en", "gate_tied", ["en_hold", "ten_typ", "tpd_typ"], rec=rec,
              block_text=text)
    rr = {r.row.id: r for r in res.rows}
    assert rr["tpd_typ"].ok
    where, v = rr["en_hold"].worst()
    assert not rr["en_hold"].ok and v is not None and v > 90.0, (where, v)
    assert "IN hi" in where or "IN tog" in where
    assert not rr["ten_typ"].ok and rr["ten_typ"].worst()[1] is None      # no EN edge reaches OUT
    assert not res.ok


@needs_ngspice
def test_inverted_record_is_measured_with_the_inverted_polarity(monkeypatch):
    """tests/cases/sky130_cross_coupled_inv.yaml (OUT = not IN) passes the polarity rows measured
    with the inverted expectation; measured as if it did not invert, the same block fails them."""
    import zapshift.sim as sim
    kit = load_kit("sky130")
    rec = load_record(kit, "cross_coupled", CASES / "sky130_cross_coupled_inv.yaml")
    assert rec["invert"] is True
    rows = ["tpd_typ", "duty", "toggle_lowvddl", "istatic", "startup"]
    good = run("sky130", "cross_coupled", "inv", rows, rec=rec)
    assert good.ok, sim.table(good)
    real = sim.block_io
    monkeypatch.setattr(sim, "block_io", lambda t, r=None: sim.BlockIO(t, real(t, r).pins, False))
    bad = run("sky130", "cross_coupled", "inv_as_plain", rows, rec=rec)
    failed = {r.row.id for r in bad.rows if not r.ok}
    # (the swing windows include the edges, so toggle_lowvddl alone does not tell the polarity)
    assert {"tpd_typ", "duty", "istatic", "startup"} <= failed, sim.table(bad)


# ------------------------------------------------------------------ LVS: the EN gate devices
@pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "klayout")), reason="needs magic and klayout")
@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
def test_variant_lvs_netlist_and_extraction_hold_the_en_gate_devices(kit_name):
    """The netlist LVS compares against (SG13G2: the CDL; SKY130: netgen's schematic) holds the
    enable gate's EN transistors (MNA2, MPA2: gate EN), LVS matches, and the extracted devices
    include the LV transistors gated by the EN pin."""
    from zapshift.layout import backend, build
    from zapshift.pex import extract, merge_fingers, parse_devices
    kit = load_kit(kit_name)
    rec = load_record(kit, "cross_coupled_en")
    out = build_dir(kit_name, "cross_coupled_en") / "test_enable_lvs"
    b = build(kit, "cross_coupled_en", rec=rec, outdir=out)
    chk = backend(kit).lvs(kit, b, rec)
    assert chk.clean, chk.detail
    ref = Path(b.extra["cdl"]) if "cdl" in b.extra else b.outdir / f"{b.cell}_schematic.spice"
    text = ref.read_text()
    assert ".subckt cross_coupled_en IN EN OUT VDDL VDDH VSS" in " ".join(text.split()).replace(
        ".SUBCKT", ".subckt")
    en_gated = {ln.split()[0].lstrip("X").lstrip("M") for ln in text.splitlines()
                if len(ln.split()) > 4 and ln.split()[2] == "EN"}
    assert {"NA2", "PA2"} <= {n[-3:] for n in en_gated}, en_gated
    lv = {kit.device(r)["model"] for r in ("lv_nmos", "lv_pmos")}
    ext = merge_fingers(parse_devices(kit, extract(kit, b, "c", out / "pex").text))
    gated = [m for m in ext if m.g == "EN"]
    assert len(gated) == 2 and {m.model for m in gated} == lv, gated
    assert len(ext) == len(merge_fingers(parse_devices(kit, render_block(kit, rec))))
