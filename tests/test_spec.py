"""The spec table and kit files: every brief row present, bad files stopped with one clear message."""
import shutil

import pytest
import yaml

from zapshift import ZapError
from zapshift.kit import load_kit
from zapshift.spec import REQUIRED_ROWS, load_spec

from .conftest import CASES


def test_every_brief_row_present_with_brief_beside_limit():
    spec = load_spec()
    ids = [r.id for r in spec.rows]
    for rid in REQUIRED_ROWS:
        assert rid in ids
    for r in spec.rows:
        assert r.brief is not None
        if isinstance(r.brief, (int, float)) and r.brief != r.limit:
            assert r.revised, f"{r.id}: limit differs from brief without a reason"
    assert spec.row("energy").extra["ideal"] == pytest.approx(2e-12 * 3.3 ** 2 * 1e12, rel=1e-3)
    assert spec.row("tpd_typ").limit == 3.0 and spec.row("tpd_worst").limit == 6.0


def test_brief_figures_match_the_brief():
    """The brief's figures, as the brief gave them: a guard against editing 'brief:'."""
    spec = load_spec()
    brief = {"load": 2.0, "tpd_typ": 3.0, "tpd_worst": 6.0, "trf": 1.0, "duty": 5.0, "istatic": 10.0,
             "energy": 30.0, "area_shifter": 250.0, "area_driver": 600.0}
    for rid, v in brief.items():
        assert spec.row(rid).brief == v


def test_corner_sets():
    spec = load_spec()
    assert len(spec.corners("typical")) == 1
    full = spec.corners("all")
    assert {c.process for c in full} == {"tt", "ss", "ff", "sf", "fs"}
    assert {c.temp for c in full} >= {-40.0, 27.0, 125.0}
    ci = spec.corners("all", ci=True)
    assert 3 <= len(ci) < len(full)
    low = spec.corners("low_vddl")
    assert all(c.vddl_f == 0.8 for c in low) and len({c.process for c in low}) == 5


@pytest.mark.parametrize("case,needle", [
    ("spec_malformed.yaml", "malformed YAML"),
    ("spec_missing_row.yaml", "missing row(s) ['trf']"),
    ("spec_bad_unit.yaml", "rows[tpd_typ].unit"),
    ("spec_unrevised_limit.yaml", "without a 'revised:' reason"),
    ("spec_bad_condition.yaml", "rows[duty].condition"),
    ("spec_no_brief.yaml", "rows[energy].brief"),
    ("spec_no_bench.yaml", "rows[trf].bench"),
])
def test_bad_spec_files_stop_with_a_clear_message(case, needle):
    path = CASES / case
    with pytest.raises(ZapError) as e:
        load_spec(path)
    msg = str(e.value)
    assert str(path) in msg and needle in msg


def test_spec_cases_differ_from_the_real_file_in_one_place_only():
    """The bad cases are the real spec with one fault each (so each test names one fault)."""
    real = yaml.safe_load((CASES.parent.parent / "spec" / "spec.yaml").read_text())
    for case in ("spec_missing_row.yaml", "spec_bad_unit.yaml", "spec_unrevised_limit.yaml"):
        bad = yaml.safe_load((CASES / case).read_text())
        assert bad["corners"] == real["corners"]


def test_kits_load_and_reject_bad_input(tmp_path):
    for k in ("sg13g2", "sky130"):
        kit = load_kit(k)
        assert kit.vddh == 3.3 and all(m[0] >= 201 for m in kit["markers"].values())
    with pytest.raises(ZapError, match="unknown kit 'gf180'"):
        load_kit("gf180")
    import zapshift.kit as km
    real = km.ROOT
    (tmp_path / "kits").mkdir()
    shutil.copy(real / "kits" / "sky130.yaml", tmp_path / "kits" / "sky130.yaml")
    p = tmp_path / "kits" / "sky130.yaml"
    p.write_text(p.read_text().replace("OUT: [201, 0]", "OUT: [68, 20]"))
    km.ROOT = tmp_path
    try:
        with pytest.raises(ZapError, match=r"sky130.yaml: field 'markers.OUT' is layer 68"):
            load_kit("sky130")
    finally:
        km.ROOT = real


def _points(spec, condition):
    return {(c.process, c.temp, c.vddl_f, c.vddh_f) for c in spec.corners(condition)}


def test_limits_frozen_since_milestone_1_and_conditions_at_least_as_strict():
    """The milestone-1 record (tests/cases/spec_milestone1.yaml, the spec as committed at milestone 1):
    every limit and brief figure is unchanged, every row is still there, and each row is held over
    every corner it was held over then (a condition may only grow)."""
    old = load_spec(CASES / "spec_milestone1.yaml")
    new = load_spec()
    for r in old.rows:
        n = new.row(r.id)
        assert n.limit == r.limit and n.brief == r.brief and n.kind == r.kind and n.unit == r.unit, r.id
        assert _points(old, r.condition) <= _points(new, n.condition), f"{r.id}: condition narrowed"
        assert n.mc or not r.mc, f"{r.id}: Monte Carlo dropped"
    # issue 9: rise/fall and duty over every corner, energy over process and temperature
    assert new.row("trf").condition == "all" and new.row("duty").condition == "all"
    e = new.sets[new.row("energy").condition]
    assert set(e["process"]) == {"tt", "ss", "ff", "sf", "fs"} and set(e["temperature"]) == {-40, 27, 125}
    assert e["supply"] == ["nom"] and new.row("energy").extra.get("inform") == "all"
    for rid in ("trf", "duty", "energy"):
        assert new.row(rid).extra.get("condition_reason"), f"{rid}: condition changed without a reason"


def test_ci_subset_holds_typical_and_extremes_for_every_measured_row():
    spec = load_spec()
    for r in spec.rows:
        if not r.bench or r.condition == "typical":
            continue
        pts = spec.corners(r.condition, ci=True)
        assert len(pts) >= 3, r.id
        assert {c.process for c in pts} >= {"tt", "ss", "ff"}, r.id
