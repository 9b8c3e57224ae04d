"""Issue 11, "No stale PASS": one test (or more) per row of the issue's table, plus the runner and the
report stamps they rest on. Cheap: tools are monkeypatched or replaced by small shell scripts,
inputs are scratch copies under tmp_path, reports and build go to tmp_path ($ZAPSHIFT_REPORTS,
$ZAPSHIFT_BUILD); the few real ngspice runs are single typical decks."""
import copy
import errno
import json
import os
import signal
import subprocess
import sys
import textwrap
import threading
import time
import types
from pathlib import Path

import pytest
import yaml

from zapshift import ROOT, ZapError, tools
from zapshift import report as rp
from zapshift.kit import load_kit
from zapshift.netlist import load_record, render_block


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """reports/ and build/ in tmp_path for this test."""
    monkeypatch.setenv("ZAPSHIFT_REPORTS", str(tmp_path / "reports"))
    monkeypatch.setenv("ZAPSHIFT_BUILD", str(tmp_path / "build"))
    return tmp_path


@pytest.fixture
def no_log_ngspice(monkeypatch):
    """ngspice 'exits' 0 without writing anything (a killed run, a broken install)."""
    calls = []

    def fake(command, timeout=None, stdout=None, stderr=None, cwd=None):
        calls.append(command)
        return 0
    monkeypatch.setattr(tools, "spicelib_run_function", fake)
    return calls


def _gds(path: Path, width: int = 1000, cell: str = "cross_coupled") -> Path:
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell(cell)
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, width, 500))
    ly.write(str(path))
    return path


def _alive(pid: int) -> bool:
    return tools._alive(pid)


# ============================================================ row: ngspice exits without a log
def test_no_log_after_a_passing_run_fails_the_rows(tmp_path, monkeypatch):
    """A real passing run, then the same folder again with ngspice writing nothing: the earlier log
    is gone before the run (clean slate), so the row FAILS with 'no log written'."""
    from zapshift.sim import simulate
    kit = load_kit("sg13g2")
    out = tmp_path / "sim"
    ok = simulate(kit, "cross_coupled", ci=True, mc_runs=0, rows=["tpd_typ"], quiet=True, outdir=out)
    assert ok.ok and not ok.failures and ok.rows[0].worst()[1] > 0
    assert list(out.glob("*.log"))
    monkeypatch.setattr(tools, "spicelib_run_function", lambda *a, **k: 0)
    res = simulate(kit, "cross_coupled", ci=True, mc_runs=0, rows=["tpd_typ"], quiet=True, outdir=out)
    assert not res.ok and not res.rows[0].ok and res.rows[0].worst()[1] is None
    assert res.failures and all("no log written" in f["error"] for f in res.failures)


def test_cli_sim_without_logs_exits_1_and_marks_the_report_failed(scratch, no_log_ngspice, capsys):
    from zapshift.__main__ import main
    rc = main(["sim", "--kit", "sg13g2", "--topology", "cross_coupled", "--mc", "0", "--quiet"])
    assert rc == 1 and no_log_ngspice
    txt = scratch / "reports" / "sg13g2" / "cross_coupled" / "sim.txt"
    body = txt.read_text()
    assert "# status: FAILED" in body and "FAILED RUN: no log written" in body and "verdict: FAIL" in body
    assert "verdict: PASS" not in body
    assert not (txt.parent / "sim.png").exists()


def test_clean_slate_removes_a_decks_old_outputs(tmp_path):
    from zapshift.ngspice import clean_slate, outputs
    deck = tmp_path / "transient_tt.cir"
    deck.write_text("* deck\n")
    for p in outputs(deck):
        p.write_text("old ZAP_DONE\n")
    clean_slate(deck)
    assert deck.exists() and not any(p.exists() for p in outputs(deck))
    assert {p.name for p in outputs(deck)} >= {"transient_tt.log", "transient_tt.raw", "transient_tt_waves.txt"}


# ============================================================ row: max/min spec row without bench
def _spec_copy(tmp_path, edit) -> Path:
    d = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    edit({r["id"]: r for r in d["rows"]})
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


@pytest.mark.parametrize("rid,field", [("duty", "bench"), ("tpd_worst", "bench"), ("energy", "measure")])
def test_max_min_row_without_bench_or_measure_is_an_error(tmp_path, rid, field):
    from zapshift.spec import load_spec
    p = _spec_copy(tmp_path, lambda rows: rows[rid].pop(field))
    with pytest.raises(ZapError) as e:
        load_spec(p)
    assert str(p) in str(e.value) and (f"rows[{rid}].bench" in str(e.value) or "'measure'" in str(e.value))
    assert rid in str(e.value)


def test_area_row_needs_no_bench_and_boolean_limit_is_refused(tmp_path):
    from zapshift.spec import load_spec
    spec = load_spec(_spec_copy(tmp_path, lambda rows: rows["area_shifter"].pop("bench", None)))
    assert spec.row("area_shifter").bench is None and spec.row("area_shifter").kind == "max"
    p = _spec_copy(tmp_path, lambda rows: rows["tpd_typ"].update(limit=True))
    with pytest.raises(ZapError, match=r"rows\[tpd_typ\]\.limit"):
        load_spec(p)


# ============================================================ row: DRC tool failure after a layout change
class _FakeBackend:
    def __init__(self):
        self.fail = None

    def drc(self, kit, built):
        from zapshift.layout import Check
        if self.fail:
            raise ZapError(self.fail)
        return [Check("fake deck", True, {}, built.gds, 0.1, "fake")]

    def lvs(self, kit, built, rec):
        from zapshift.layout import Check
        if self.fail:
            raise ZapError(self.fail)
        return Check("fake lvs", True, {}, built.gds, 0.1, "fake")


@pytest.fixture
def fake_block(scratch, monkeypatch):
    from zapshift import drc, lvs
    from zapshift.layout import Built
    be = _FakeBackend()
    monkeypatch.setattr(drc, "backend", lambda kit: be)
    monkeypatch.setattr(lvs, "backend", lambda kit: be)
    kit = load_kit("sg13g2")
    rec = load_record(kit, "cross_coupled")
    gds = _gds(scratch / "cross_coupled.gds")
    built = Built("sg13g2", "cross_coupled", gds, "cross_coupled",
                  {"shifter": 1.0, "driver": 2.0, "block": 3.0}, scratch)
    return types.SimpleNamespace(kit=kit, rec=rec, built=built, backend=be, gds=gds)


def test_drc_tool_failure_after_layout_change_never_leaves_clean(fake_block):
    from zapshift import drc
    fb = fake_block
    assert drc.check_block(fb.kit, fb.built, fb.rec) is True
    path = drc.report_path("sg13g2", "cross_coupled", "drc.txt")
    assert "CLEAN" in path.read_text()
    assert drc.read_verdict(fb.kit, fb.built, fb.rec)[0] == "PASS"
    _gds(fb.gds, width=2000)                                  # the layout changed
    assert drc.read_verdict(fb.kit, fb.built, fb.rec)[0] == "STALE"
    fb.backend.fail = "kit DRC wrote no .lyrdb (exit 1)"
    with pytest.raises(ZapError, match="no .lyrdb"):
        drc.check_block(fb.kit, fb.built, fb.rec)
    text = path.read_text()
    assert "CLEAN" not in text and "verdict: FAILED" in text and "# status: FAILED" in text
    v, why = drc.read_verdict(fb.kit, fb.built, fb.rec)
    assert v == "FAIL" and "FAILED" in why


def test_study_counts_a_stale_signoff_as_not_signed_off(scratch, monkeypatch):
    """A sign-off (signoff.json) that no longer describes the committed record or the flow's inputs
    is never ranked as signed off; the ranking says so."""
    import json as _json
    from zapshift import rank, signoff
    kit = load_kit("sg13g2")
    rec = load_record(kit, "cross_coupled")
    s = {"kit": "sg13g2", "topology": "cross_coupled", "signed_off": True, "areas": {"shifter": 1, "driver": 2,
         "block": 3}, "verdicts": {"drc": True, "lvs": True}, "rows": [],
         "inputs": {"record": signoff._sha(_json.dumps(rec, sort_keys=True)), "flow": signoff.flow_hash(kit, "cross_coupled")}}
    p = signoff.summary_path("sg13g2", "cross_coupled")
    p.write_text(_json.dumps(s))
    assert signoff.load_summary(kit, "cross_coupled", rec)["signed_off"]
    other = copy.deepcopy(rec)
    other["driver"][-1]["n"]["w"] = 8.51                    # the record changed since the sign-off
    other["driver"][-1]["n"]["nf"] = 2
    assert signoff.load_summary(kit, "cross_coupled", other) is None
    monkeypatch.setattr(rank, "load_record", lambda kit, t: other)
    got = rank.blocks(["sg13g2"], ["cross_coupled"])
    assert got["sg13g2", "cross_coupled"] is None and rank.winners(got, ["sg13g2"]) == {"sg13g2": None}
    assert "not signed off" in rank.ranking(got, ["sg13g2"])
    s["inputs"]["flow"] = "0" * 12                             # the flow (spec, kit, generator...) changed
    p.write_text(_json.dumps(s))
    assert signoff.load_summary(kit, "cross_coupled", rec) is None


def test_committed_summary_counts_only_while_its_inputs_hold(scratch):
    """Without a signoff.json under build/, the committed reports/summary.json entry is the block's
    sign-off while its record and flow hashes match (a fresh clone ranks the committed study);
    a changed record or flow makes it stale, and a malformed file is no sign-off."""
    import json as _json
    from zapshift import rank, reports_dir, signoff
    kit = load_kit("sky130")
    rec = load_record(kit, "cross_coupled")
    entry = {"kit": "sky130", "topology": "cross_coupled", "signed_off": True,
             "areas": {"shifter": 1, "driver": 2, "block": 3}, "verdicts": {"drc": True, "lvs": True}, "rows": [],
             "inputs": {"record": signoff._sha(_json.dumps(rec, sort_keys=True)),
                        "flow": signoff.flow_hash(kit, "cross_coupled")}}
    rep = reports_dir()
    rep.mkdir(parents=True, exist_ok=True)
    (rep / "summary.json").write_text(_json.dumps({"blocks": {"sky130/cross_coupled": entry}}))
    assert not signoff.summary_path("sky130", "cross_coupled").exists()
    assert signoff.load_summary(kit, "cross_coupled", rec)["signed_off"]
    assert rank.blocks(["sky130"], ["cross_coupled"])["sky130", "cross_coupled"]["areas"]["block"] == 3
    other = copy.deepcopy(rec)
    other["driver"][-1]["n"]["nf"] += 1
    assert signoff.load_summary(kit, "cross_coupled", other) is None
    entry["inputs"]["flow"] = "0" * 12
    (rep / "summary.json").write_text(_json.dumps({"variants": {"sky130/cross_coupled": entry}}))
    assert signoff.load_summary(kit, "cross_coupled", rec) is None
    (rep / "summary.json").write_text("{not json")
    assert signoff.load_summary(kit, "cross_coupled", rec) is None


# ============================================================ row: two sim runs of one block at once
def test_concurrent_runs_of_one_block_keep_their_own_figures(scratch):
    from zapshift.sim import simulate
    kit = load_kit("sg13g2")
    a = load_record(kit, "cross_coupled")
    b = copy.deepcopy(a)
    b["driver"][-1]["n"] = {"w": 8.51, "l": 0.45, "nf": 2}
    b["driver"][-1]["p"] = {"w": 19.88, "l": 0.4, "nf": 4}
    serial = {k: simulate(kit, "cross_coupled", rec=r, ci=True, mc_runs=0, rows=["tpd_typ"], quiet=True,
                          jobs=1).rows[0].worst()[1] for k, r in (("a", a), ("b", b))}
    assert serial["a"] != serial["b"]
    got, errs = {}, []

    def go(key, rec):
        try:
            got[key] = simulate(kit, "cross_coupled", rec=rec, ci=True, mc_runs=0, rows=["tpd_typ"],
                                quiet=True, jobs=1)
        except Exception as e:                                # noqa: BLE001 - reported below
            errs.append(e)
    ts = [threading.Thread(target=go, args=kr) for kr in (("a", a), ("b", b))]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert not errs
    assert got["a"].outdir != got["b"].outdir
    for key, rec in (("a", a), ("b", b)):
        assert got[key].rows[0].worst()[1] == serial[key]
        assert (got[key].outdir / "block.spice").read_text() == render_block(kit, rec)


def test_explicit_folder_in_use_is_refused_and_old_run_folders_are_pruned(scratch):
    from zapshift import sim
    held = scratch / "held"
    with sim.run_folder("sg13g2", "cross_coupled", held):
        with pytest.raises(ZapError, match="in use by another run"):
            with sim.run_folder("sg13g2", "cross_coupled", held):
                pass
    base = scratch / "build" / "sg13g2" / "cross_coupled" / "sim"
    base.mkdir(parents=True)
    names = [f"2026010{i}-000000-1-{i}" for i in range(1, 9)]
    for n in names:
        (base / n).mkdir()
    busy = sim._lock(base / names[0])                        # the oldest is still in use
    try:
        gone = sim.prune_runs(base, keep=5)
    finally:
        sim._unlock(busy)
    left = sorted(p.name for p in base.iterdir())
    assert left == sorted([names[0]] + names[-5:])
    assert sorted(p.name for p in gone) == names[1:3]


# ============================================================ row: record nf 1.5 / w true
@pytest.mark.parametrize("field,value,needle", [
    ("nf", 1.5, "shifter.MN1.nf' should be a positive integer"),
    ("w", True, "shifter.MN1.w' should be a positive number"),
    ("l", "0.45u", "shifter.MN1.l' should be a positive number"),
    ("w", 8.463, "off the drawable grid"),
])
def test_bad_record_fields_stop_with_file_and_field(tmp_path, field, value, needle):
    kit = load_kit("sg13g2")
    d = yaml.safe_load((ROOT / "netlists" / "sg13g2" / "cross_coupled.yaml").read_text())
    d["shifter"]["MN1"][field] = value
    p = tmp_path / "cross_coupled.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(ZapError) as e:
        load_record(kit, "cross_coupled", p)
    assert str(p) in str(e.value) and needle in str(e.value)


# ============================================================ row: kit wmin "0.3u", marker as string
@pytest.mark.parametrize("edit,needle", [
    (lambda d: d["devices"]["hv_nmos"].update(wmin="0.3u"), "devices.hv_nmos.wmin' should be a number"),
    (lambda d: d["devices"]["lv_pmos"].update(lmin=True), "devices.lv_pmos.lmin' should be a number"),
    (lambda d: d["markers"].update(OUT="201/0"), "markers.OUT' should be a [layer, datatype] pair"),
    (lambda d: d["layers"].update(Metal1=[8]), "layers.Metal1' should be a [layer, datatype] pair"),
    (lambda d: d["metals"]["Metal1"].update(rs="0.11"), "metals.Metal1.rs' should be a number"),
    (lambda d: d["supplies"].update(vddh="3.3V"), "supplies.vddh' should be a number"),
])
def test_bad_kit_fields_stop_with_file_and_field(tmp_path, edit, needle):
    d = yaml.safe_load((ROOT / "kits" / "sg13g2.yaml").read_text())
    edit(d)
    p = tmp_path / "sg13g2.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(ZapError) as e:
        load_kit("sg13g2", p)
    assert str(p) in str(e.value) and needle in str(e.value)


# ============================================================ row: LVS with the kit's Python missing
def _kit_without_python(tmp_path):
    d = yaml.safe_load((ROOT / "kits" / "sg13g2.yaml").read_text())
    d["tools"]["python"] = str(tmp_path / "no" / "python")
    p = tmp_path / "sg13g2.yaml"
    p.write_text(yaml.safe_dump(d))
    return load_kit("sg13g2", p)


def test_lvs_and_drc_with_the_kits_python_missing_name_file_and_field(scratch):
    from zapshift import lvs
    from zapshift.layout import Built
    from zapshift.layout import sg13g2_klayout as sg
    kit = _kit_without_python(scratch)
    rec = load_record(load_kit("sg13g2"), "cross_coupled")
    gds = _gds(scratch / "cross_coupled.gds")
    cdl = scratch / "cross_coupled.cdl"
    cdl.write_text("* cdl\n")
    built = Built("sg13g2", "cross_coupled", gds, "cross_coupled", {"shifter": 1, "driver": 1, "block": 2},
                  scratch, extra={"cdl": cdl})
    want = f"{kit.path}: field 'tools.python' names {scratch / 'no' / 'python'}, which does not exist"
    for call in (lambda: sg.lvs(kit, built, rec), lambda: sg.drc(kit, built)):
        with pytest.raises(ZapError) as e:
            call()
        assert want in str(e.value)
    with pytest.raises(ZapError, match="tools.python"):
        lvs.check_block(kit, built, rec)
    txt = (scratch / "reports" / "sg13g2" / "cross_coupled" / "lvs.txt").read_text()
    assert "verdict: FAILED" in txt and "MATCH" not in txt


def test_missing_tool_on_path_is_a_clear_error():
    with pytest.raises(ZapError, match=r"kits/x.yaml: field 'tools.need' names 'no-such-tool-zap', which is not on PATH"):
        tools.run(["no-such-tool-zap"], source="kits/x.yaml: field 'tools.need'")


# ============================================================ row: --jobs -1, --mc -5
@pytest.mark.parametrize("argv,needle", [
    (["sim", "--jobs", "-1"], "argument --jobs: must be at least 1, got -1"),
    (["sim", "--jobs", "0"], "argument --jobs: must be at least 1, got 0"),
    (["sim", "--mc", "-5"], "argument --mc: must be at least 0, got -5"),
    (["sim", "--jobs", "two"], "argument --jobs: must be an integer, got 'two'"),
])
def test_cli_numbers_are_checked_by_argparse(argv, needle, capsys):
    from zapshift.__main__ import main
    with pytest.raises(SystemExit) as e:
        main(argv)
    assert e.value.code == 2
    err = capsys.readouterr().err
    assert needle in err and "Traceback" not in err


def test_cli_accepts_the_boundaries():
    from zapshift.__main__ import parser
    a = parser().parse_args(["sim", "--jobs", "1", "--mc", "0"])
    assert a.jobs == 1 and a.mc == 0


# ============================================================ row: reports read-only or disk full
def _old_reports(rdir: Path):
    rdir.mkdir(parents=True, exist_ok=True)
    old = {"sim.txt": b"old table\n", "sim.png": b"\x89PNG old", "sim.stamp.json": b"{}\n"}
    for n, b in old.items():
        (rdir / n).write_bytes(b)
    return old


def test_disk_full_while_writing_sim_report_leaves_old_files_and_exits_1(scratch, no_log_ngspice, monkeypatch, capsys):
    from zapshift.__main__ import main
    rdir = scratch / "reports" / "sg13g2" / "cross_coupled"
    old = _old_reports(rdir)
    json_old = scratch / "build" / "sg13g2" / "cross_coupled" / "sim.json"
    json_old.parent.mkdir(parents=True)
    json_old.write_text('{"old": true}')
    real = rp._write_file
    n = {"files": 0}

    def full_after_one(p, data):
        n["files"] += 1
        if n["files"] == 2:
            real(p, data[: len(data) // 2])                  # half written, then the disk is full
            raise OSError(errno.ENOSPC, "No space left on device", str(p))
        real(p, data)
    monkeypatch.setattr(rp, "_write_file", full_after_one)
    rc = main(["sim", "--kit", "sg13g2", "--topology", "cross_coupled", "--mc", "0", "--quiet"])
    err = capsys.readouterr().err
    assert rc == 1 and "No space left on device" in err and "old files were left as they were" in err
    assert "Traceback" not in err
    assert {p.name: p.read_bytes() for p in rdir.iterdir()} == old
    assert json_old.read_text() == '{"old": true}'
    assert not [p for p in (scratch / "build").rglob("*.tmp")] and not list(rdir.glob(".*"))


def test_failed_rename_midway_restores_every_old_file(tmp_path, monkeypatch):
    a, b, c = tmp_path / "r.txt", tmp_path / "r.png", tmp_path / "r.stamp.json"
    for p in (a, b, c):
        p.write_text("old " + p.name)
    real = os.replace
    seen = {"n": 0}

    def flaky(src, dst):
        if str(src).endswith(".tmp"):
            seen["n"] += 1
            if seen["n"] == 2:
                raise OSError(errno.EROFS, "Read-only file system", str(dst))
        return real(src, dst)
    monkeypatch.setattr(rp.os, "replace", flaky)
    with pytest.raises(ZapError, match="Read-only file system.*old files were left"):
        rp.replace_together({a: b"new a", b: b"new b", c: b"new c"})
    monkeypatch.undo()
    assert sorted(p.name for p in tmp_path.iterdir()) == ["r.png", "r.stamp.json", "r.txt"]
    assert all(p.read_text() == "old " + p.name for p in (a, b, c))


def test_read_only_reports_folder_is_a_clear_error(tmp_path, monkeypatch):
    """Root ignores permission bits, so the refusal is what a read-only folder gives: EACCES on the
    first temporary file."""
    def refuse(p, data):
        raise PermissionError(errno.EACCES, "Permission denied", str(p))
    monkeypatch.setattr(rp, "_write_file", refuse)
    (tmp_path / "sim.txt").write_text("old")
    with pytest.raises(ZapError, match="cannot write .*Permission denied.*old files were left"):
        rp.write_report(tmp_path / "sim.txt", "new", rp.stamp({"x": "1"}))
    assert (tmp_path / "sim.txt").read_text() == "old" and len(list(tmp_path.iterdir())) == 1


# ============================================================ row: SIGINT during drc ends the tool tree
FAKE_STEP = textwrap.dedent("""
    import sys, types
    sys.path.insert(0, {root!r})
    import zapshift.__main__ as m
    from zapshift import tools

    def cli(args):
        {body}
        return 0
    mod = types.ModuleType("zapshift._fake_step")
    mod.cli = cli
    sys.modules["zapshift._fake_step"] = mod
    m.STEPS["drc"] = "_fake_step"
    sys.exit(m.main(["drc", "--kit", "sg13g2"]))
""")


def _wait_for(path: Path, proc, seconds: float = 60) -> list[int]:
    t0 = time.monotonic()
    while time.monotonic() - t0 < seconds:
        if proc.poll() is not None:
            raise AssertionError(f"the run ended early (exit {proc.returncode}): {proc.communicate()}")
        if path.exists() and path.read_text().strip():
            time.sleep(0.2)
            return [int(x) for x in path.read_text().split()]
        time.sleep(0.05)
    raise AssertionError(f"{path} never written")


def _interrupt(tmp_path, body: str, sig: int, env=None):
    script = tmp_path / "run.py"
    script.write_text(FAKE_STEP.format(root=str(ROOT), body=body))
    p = subprocess.Popen([sys.executable, str(script)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True, env=env)
    try:
        pids = _wait_for(tmp_path / "pids", p)
        assert all(_alive(x) for x in pids)
        p.send_signal(sig)
        out, err = p.communicate(timeout=30)
    finally:
        if p.poll() is None:
            p.kill()
    return p.returncode, err, pids


def test_sigint_during_a_tool_run_ends_its_whole_tree(tmp_path):
    """A kit-runner-like tree: the tool, its child, and a grandchild that made its own session."""
    body = (f"tools.run(['sh', '-c', 'sleep 61 & a=$!; setsid sleep 62 & b=$!; "
            f"echo $$ $a $b > {tmp_path}/pids; wait'], timeout=120)")
    rc, err, pids = _interrupt(tmp_path, body, signal.SIGINT)
    assert rc == 130, err
    assert "interrupted (signal 2)" in err and "ended" in err
    time.sleep(0.3)
    assert not [x for x in pids if _alive(x)]
    for x in pids:
        assert str(x) in err


def test_sigterm_during_ngspice_through_spicelib_ends_it(tmp_path):
    """ngspice started by spicelib goes through the runner: SIGTERM ends it and its child."""
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\nsleep 63 &\necho $$ $! > {tmp_path}/pids\nwait\n")
    fake.chmod(0o755)
    deck = tmp_path / "d.cir"
    deck.write_text("* deck\n")
    body = (f"from zapshift.ngspice import _run_one, NGspiceSimulator\n    import os\n"
            f"    NGspiceSimulator.spice_exe = [{str(fake)!r}]\n"
            f"    env = dict(os.environ)\n"
            f"    r = _run_one(__import__('pathlib').Path({str(deck)!r}), 120, (), env)\n"
            f"    print(r)")
    rc, err, pids = _interrupt(tmp_path, body, signal.SIGTERM)
    assert rc == 143, err
    assert "interrupted (signal 15)" in err
    time.sleep(0.3)
    assert not [x for x in pids if _alive(x)]


def test_timeout_ends_the_tree_and_names_the_pids():
    t0 = time.monotonic()
    with pytest.raises(tools.ToolTimeout) as e:
        tools.run(["sh", "-c", "sleep 64 & sleep 65; wait"], timeout=0.5, what="sleepy")
    assert time.monotonic() - t0 < 10
    assert "sleepy did not finish in 0.5 s" in str(e.value) and len(e.value.ended) >= 2
    assert not [x for x in e.value.ended if _alive(x)]
    assert isinstance(e.value, ZapError) and not tools.running()


def test_runner_registers_while_running_and_returns_output():
    p = tools.start(["sh", "-c", "sleep 0.3; echo hi"], stdout=subprocess.PIPE, text=True)
    assert p.pid in [r["pid"] for r in tools.running()]
    assert os.getpgid(p.pid) == p.pid                          # its own process group / session
    out, _ = p.communicate()
    assert out.strip() == "hi" and p.pid not in [r["pid"] for r in tools.running()]
    r = tools.run(["sh", "-c", "echo out; echo err >&2; exit 3"])
    assert (r.returncode, r.stdout, r.stderr) == (3, "out\n", "err\n")


# ============================================================ row: a failed or narrowed run
def _fake_blocks(monkeypatch):
    from zapshift import rank, study
    monkeypatch.setattr(study, "hand_step", lambda k, quiet: ("hand", True))
    monkeypatch.setattr(study, "stackup_step", lambda k: ("stackup", True))
    monkeypatch.setattr(study, "size_and_signoff", lambda *a: ("signed off", True))
    monkeypatch.setattr(study, "views_step", lambda k, w, q, jobs=3: ("views", True))

    def blocks(kits, topologies):
        return {(k, t): {"kit": k, "topology": t, "signed_off": True, "areas": {"shifter": 100.0, "driver": 200.0,
                         "block": 300.0}, "verdicts": {"drc": True, "lvs": True}, "utilisation": 0.5,
                         "rows": [{"id": "tpd_typ", "extracted": 1.5}]} for k in kits for t in topologies}
    monkeypatch.setattr(rank, "blocks", blocks)
    monkeypatch.setattr(rank, "trials", lambda k, t: [])


def test_narrowed_study_does_not_overwrite_the_whole_study_report(scratch, monkeypatch, capsys):
    from zapshift.__main__ import main
    _fake_blocks(monkeypatch)
    rep = scratch / "reports"
    rep.mkdir()
    (rep / "ranking.md").write_text("whole study ranking\n")
    (rep / "summary.json").write_text("{}")
    assert main(["study", "--kit", "sg13g2", "--topology", "wilson", "--quiet"]) == 0
    out = capsys.readouterr().out
    assert (rep / "ranking.md").read_text() == "whole study ranking\n" and (rep / "summary.json").read_text() == "{}"
    narrowed = list((scratch / "build" / "study").rglob("ranking.md"))
    assert len(narrowed) == 1 and "narrowed" in narrowed[0].read_text()
    assert "narrowed run" in out
    assert main(["study", "--quiet"]) == 0                    # the whole study does write it
    text = (rep / "ranking.md").read_text()
    assert "| 1 | cross_coupled |" in text and "status: PASS" in text and "whole study" in text
    assert __import__("json").loads((rep / "summary.json").read_text())["winners"]["sky130"] == "cross_coupled"


# ============================================================ report stamps
def test_stamp_fresh_stale_missing(tmp_path):
    gds = _gds(tmp_path / "b.gds")
    rec = tmp_path / "rec.yaml"
    rec.write_text("a: 1\n")
    ins = {"gds": gds, "record": rec, "note": "x"}
    out = tmp_path / "r" / "drc.txt"
    assert rp.check_report(out, ins)[0] == "missing"
    rp.write_report(out, "verdict: PASS\n", rp.stamp(ins, status="PASS"), {out.parent / "p.png": b"png"})
    assert rp.check_report(out, ins)[0] == "fresh" and rp.verdict(out, ins)[0] == "PASS"
    head = out.read_text().splitlines()[0]
    assert head.startswith("# zapshift stamp ") and json.loads((out.parent / "drc.stamp.json").read_text())["id"] in head
    assert rp.report_body(out) == "verdict: PASS\n"
    _gds(gds)                                                  # same geometry, written again: same hash
    assert rp.check_report(out, ins)[0] == "fresh"
    rec.write_text("a: 2\n")
    state, why = rp.check_report(out, ins)
    assert state == "stale" and "record" in why and rp.verdict(out, ins)[0] == "STALE"
    rec.write_text("a: 1\n")
    (out.parent / "p.png").write_bytes(b"other")               # a sidecar file written apart
    assert rp.check_report(out, ins)[0] == "stale"
    (out.parent / "p.png").write_bytes(b"png")
    out.write_text(out.read_text().replace("PASS", "PASS!"))    # the report edited apart from its stamp
    assert rp.check_report(out, ins)[0] == "stale"
    (out.parent / "drc.stamp.json").unlink()
    assert rp.check_report(out, ins)[0] == "stale"
    with pytest.raises(ZapError, match="not found"):
        rp.stamp({"gone": tmp_path / "nothing.gds"})


def test_markdown_report_keeps_its_stamp_in_a_comment(tmp_path):
    p = tmp_path / "study.md"
    rp.write_report(p, "# ranking\n", rp.stamp({"s": "x"}, status="FAIL"))
    first = p.read_text().splitlines()[0]
    assert first.startswith("<!-- zapshift stamp ") and rp.report_body(p) == "# ranking\n"
    assert rp.verdict(p, {"s": "x"})[0] == "FAIL"


def test_tool_versions_are_asked_once_per_process(monkeypatch):
    calls = []
    real = tools.run

    def counting(cmd, **kw):
        calls.append(cmd)
        return real(["sh", "-c", "echo 'faketool 9.8.7'"], **kw)
    monkeypatch.setattr(tools, "run", counting)
    name = f"faketool-{os.getpid()}-{time.monotonic_ns()}"
    a = rp.stamp({"x": "1"}, tools=[name])
    b = rp.stamp({"x": "2"}, tools=[name])
    assert a["tools"][name] == b["tools"][name] == "faketool 9.8.7" and len(calls) == 1
    assert a["date"] and "sha256" in a["inputs"]["x"]


def test_api_jobs_below_one_is_a_clear_error():
    from zapshift.ngspice import run
    with pytest.raises(ZapError, match="jobs must be at least 1, got 0"):
        run(load_kit("sg13g2"), [], jobs=0)
    with pytest.raises(ZapError, match="got -1"):
        run(load_kit("sg13g2"), [], jobs=-1)
