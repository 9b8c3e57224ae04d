"""Issue 14 part 1: the 5 V operating point of SKY130 (kits/sky130_5v.yaml), its energy limit, the
device voltage-stress row and bad operating-point files."""
import pytest

from zapshift import ALL_KITS, KITS, POINTS, ZapError
from zapshift.kit import load_kit
from zapshift.netlist import devices, load_record, render_block
from zapshift.spec import load_spec

from .conftest import CASES


def _flat(d, pre=""):
    out = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(_flat(v, f"{pre}{k}."))
        else:
            out[f"{pre}{k}"] = v
    return out


# ------------------------------------------------------------------ the kit point
def test_5v_point_loads_and_differs_from_sky130_only_where_intended():
    base, hv = load_kit("sky130"), load_kit("sky130_5v")
    assert hv.vddh == 5.0 and hv.vddl == base.vddl == 1.8
    assert hv.bases == (base.path,) and hv.sources == [hv.path, base.path]
    a, b = _flat(base.data), _flat(hv.data)
    differ = {k for k in set(a) | set(b) if a.get(k) != b.get(k)}
    assert differ == {"name", "title", "supplies.vddh", "optimise.contention"}
    assert b["optimise.contention"][0] >= 9.0        # the 5 V hand minimum 9.56 lies inside the range
    assert hv.device("hv_nmos") == base.device("hv_nmos")


def test_5v_point_is_named_not_in_the_main_study():
    assert "sky130_5v" in POINTS and "sky130_5v" in ALL_KITS and "sky130_5v" not in KITS
    from zapshift.__main__ import parser
    a = parser().parse_args(["sim", "--kit", "sky130_5v"])
    assert a.kit == "sky130_5v"


def test_supply_corners_follow_the_5v_nominal():
    spec, hv = load_spec(), load_kit("sky130_5v")
    pts = {(c.supply, round(hv.vddl * c.vddl_f, 3), round(hv.vddh * c.vddh_f, 3)) for c in spec.corners("all")}
    assert pts == {("nom", 1.8, 5.0), ("low", 1.62, 4.5), ("high", 1.98, 5.5), ("skew", 1.62, 5.5)}


def test_ratings_are_data_with_their_source():
    for k in ("sky130", "sky130_5v", "sg13g2"):
        r = load_kit(k)["ratings"]
        assert r["source"] and r["reason"]
    hv = load_kit("sky130_5v")
    assert hv.allowed("hv_nmos", "gate") == (5.0, pytest.approx(5.5))
    assert hv.allowed("hv_pmos", "junction") == (10.5, 10.5)           # a maximum: nothing on top
    assert hv.allowed("lv_nmos", "gate") == (1.8, pytest.approx(1.98))


# ------------------------------------------------------------------ spec at the 5 V point
def test_energy_limit_at_5v_is_the_scaled_one_with_its_reason():
    spec = load_spec()
    e = spec.row("energy")
    assert e.limit == 30.0 and e.brief == 30.0                          # the 3.3 V row as it was
    for k in KITS:
        assert spec.at(k).row("energy").limit == 30.0
    e5 = spec.at("sky130_5v").row("energy")
    assert e5.limit == pytest.approx(30.0 * (5.0 / 3.3) ** 2, abs=0.05) and e5.brief == 30.0
    assert e5.extra["ideal"] == pytest.approx(2e-12 * 5.0 ** 2 * 1e12)
    assert e5.extra["base_limit"] == 30.0 and "30 x (5.0 / 3.3)^2" in e5.extra["limit_reason"]
    # every other limit is the table's
    for r in spec.rows:
        if r.id != "energy":
            assert spec.at("sky130_5v").row(r.id).limit == r.limit, r.id


def test_stress_row_held_at_5v_and_information_elsewhere():
    spec = load_spec()
    r = spec.row("vstress")
    assert r.kind == "max" and r.limit == 100.0 and r.extra["added"] and r.extra["hold_reason"]
    assert r.benches == [("transient", "all"), ("startup", "high_supply")]
    assert spec.at("sky130_5v").row("vstress").held
    for k in KITS:
        assert not spec.at(k).row("vstress").held


def test_pex_report_labels_a_row_held_elsewhere_as_information():
    """pex.md's per-corner verdict: PASS/FAIL against the limit where the row is held, 'info' at a
    kit point where the spec holds it elsewhere only (never a FAIL that the block verdict ignores)."""
    from zapshift.pex import corner_verdict
    spec = load_spec()
    at5, at3 = spec.at("sky130_5v").row("vstress"), spec.at("sky130").row("vstress")
    assert corner_verdict(at5, 99.0) == "PASS" and corner_verdict(at5, 112.0) == "FAIL"
    assert corner_verdict(at5, None) == "FAIL"
    assert corner_verdict(at3, 112.0) == corner_verdict(at3, 99.0) == "info (held at sky130_5v only)"
    assert corner_verdict(spec.at("sky130").row("trf"), 1.2) == "FAIL"


@pytest.mark.parametrize("case,needle", [
    ("spec_limit_at_no_reason.yaml", "rows[energy].limit_at.sky130_5v.reason"),
    ("spec_hold_at_unknown.yaml", "rows[vstress].hold_at"),
])
def test_bad_per_point_fields_stop_with_file_and_field(case, needle):
    with pytest.raises(ZapError) as e:
        load_spec(CASES / case)
    assert str(CASES / case) in str(e.value) and needle in str(e.value)


# ------------------------------------------------------------------ bad operating-point files
@pytest.mark.parametrize("case,needle", [
    ("kit_5v_missing_base.yaml", "field 'inherits' names kit 'sky130_hv'"),
    ("kit_5v_malformed.yaml", "field 'supplies' overrides a mapping with 5.0"),
    ("kit_5v_typo.yaml", "field 'supplies.vdhh' is not a field of the inherited kit"),
    ("kit_5v_bad_rating.yaml", "field 'ratings.hv_nmos.gate' should be [volts, nominal|max]"),
])
def test_bad_point_files_stop_with_one_clear_message(case, needle):
    with pytest.raises(ZapError) as e:
        load_kit("sky130_5v", CASES / case)
    assert str(CASES / case) in str(e.value) and needle in str(e.value)


def test_unknown_kit_name_lists_the_points():
    with pytest.raises(ZapError, match=r"unknown kit 'sky130_7v' \(known: sg13g2, sky130, sky130_5v\)"):
        load_kit("sky130_7v")


def test_cli_rejects_an_unknown_kit_and_a_bad_point_file_exits_1(capsys, monkeypatch):
    from zapshift.__main__ import main
    with pytest.raises(SystemExit):
        main(["sim", "--kit", "sky130_7v"])
    assert "invalid choice: 'sky130_7v'" in capsys.readouterr().err
    import zapshift.kit as km
    real = km.load_kit
    monkeypatch.setattr("zapshift.sim.load_kit", lambda n, p=None: real(n, CASES / "kit_5v_malformed.yaml"))
    assert main(["sim", "--kit", "sky130_5v", "--topology", "cross_coupled", "--quiet"]) == 1
    err = capsys.readouterr().err
    assert "kit_5v_malformed.yaml: field 'supplies'" in err and err.count("\n") == 1


# ------------------------------------------------------------------ the stress measure
def test_stress_pairs_cover_every_device_of_the_block():
    from zapshift.sim import stress_of
    hv = load_kit("sky130_5v")
    for t in ("cross_coupled", "wilson", "split_input"):
        rec = load_record(hv, t)
        st = stress_of(hv, render_block(hv, rec))
        assert {c[0][1:] for c in st.checks} == set(devices(rec)), t
        assert all("xdut." in e or "v(" in e for e in st.pairs.values())


def test_gate_to_drain_is_held_to_the_drain_figure_where_the_kit_documents_one():
    """SKY130's g5v0d10v5 ("10.5V Vds, 5V Vgs"): |Vgd| against 10.5 V, |Vgs| and |Vgb| against the
    oxide's 5 V (+10 %); the 1.8 V devices and SG13G2 (one figure each) hold |Vgd| to the gate."""
    from zapshift.sim import stress_of
    hv = load_kit("sky130_5v")
    st = stress_of(hv, render_block(hv, load_record(hv, "cross_coupled")))
    by = {(c[0], c[3]): (c[2], c[6]) for c in st.checks}
    assert by["XMP1", ("g", "d")] == ("gate_drain", 10.5)
    assert by["XMP1", ("g", "s")] == ("gate", pytest.approx(5.5))
    assert by["XMNI", ("g", "d")] == ("gate", pytest.approx(1.98))
    sg = load_kit("sg13g2")
    st = stress_of(sg, render_block(sg, load_record(sg, "cross_coupled")))
    assert {c[2] for c in st.checks} == {"gate", "junction"}


def _stress(kit, tmp_path):
    """The stress row at typical (transient) and tt/27 C/high supply (start-up), schematic view."""
    from zapshift.sim import simulate
    rec = load_record(load_kit("sky130_5v"), "cross_coupled")
    rec["kit"] = kit.name
    res = simulate(kit, "cross_coupled", rec=rec, ci=True, mc_runs=0, rows=["vstress"], jobs=2, quiet=True,
                   waves=False, outdir=tmp_path, keep=lambda r, c: c.process == "tt" and c.temp == 27)
    assert not res.failures, res.failures
    (rr,) = res.rows
    return rr


@pytest.mark.parametrize("case", ["kit_5v_low_rating.yaml", "kit_5v_at_6v.yaml"])
def test_stress_row_catches_a_planted_over_voltage(case, tmp_path):
    kit = load_kit("sky130_5v", CASES / case)
    rr = _stress(kit, tmp_path)
    where, v = rr.worst()
    assert v > 105 and not rr.ok, (where, v, rr.detail)
    assert "hv_" in rr.detail and "gate rating" in rr.detail


def test_stress_at_3v3_is_measured_and_reported_as_information(tmp_path):
    """Control: the committed 3.3 V block at typical and at tt/27 C/high supply (start-up) stays within
    every allowed voltage; the row is information there (never a FAIL, never counted)."""
    kit = load_kit("sky130")
    from zapshift.sim import simulate, table
    rec = load_record(kit, "cross_coupled")
    res = simulate(kit, "cross_coupled", rec=rec, ci=True, mc_runs=0, rows=["vstress"], jobs=2, quiet=True,
                   waves=False, outdir=tmp_path, keep=lambda r, c: c.process == "tt" and c.temp == 27)
    (rr,) = res.rows
    _, v = rr.worst()
    assert 0 < v <= 100.0 and rr.ok and not rr.row.held
    assert "INFO" in table(res)
