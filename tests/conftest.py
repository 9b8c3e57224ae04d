import json
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def hand_results():
    """Hand analysis of both kits, measured once per test session."""
    from zapshift import KITS, build_dir
    from zapshift.hand import analyse
    from zapshift.kit import load_kit
    from zapshift.spec import load_spec
    spec = load_spec()
    return {k: analyse(load_kit(k), spec, quiet=True) for k in KITS}


# ------------------------------------------------------------------ planted faults (issue 12)
# Every planted fault of the CI, per kit: (fault, the check expected to catch it). A fault test
# records its outcome with the `fault_table` fixture; the table is printed at the end of the run,
# and a fault that was expected but never recorded shows as "not run" (its test is missing).
EXPECTED_FAULTS = [
    ("pulldown_min", "spec row toggle_lowvddl (sim)"),
    ("short_out", "LVS"),
    ("open_out", "LVS"),
    ("wrong_width", "LVS (size)"),
    ("wrong_length", "LVS (size)"),
    ("vddh_vddl_short", "LVS"),
    ("well_spacing", "DRC (kit deck, well rule)"),
    ("guard_ring_gap", "guard-ring rule"),
    ("metal1_thickness", "stackup Rs agreement"),
    ("island_outside", "guard-ring rule (bank: one ring)"),
]


def _fault_dir():
    from zapshift import build_root
    d = build_root() / "ci_faults"
    d.mkdir(parents=True, exist_ok=True)
    return d


def pytest_sessionstart(session):
    if not hasattr(session.config, "workerinput"):          # the controlling process only
        import shutil
        from zapshift import build_root
        shutil.rmtree(build_root() / "ci_faults", ignore_errors=True)


@pytest.fixture
def fault_table():
    """record(kit, fault, caught, detail=''): one row of the planted-fault table."""
    def record(kit: str, fault: str, caught: bool, detail: str = ""):
        check = dict(EXPECTED_FAULTS).get(fault)
        assert check, f"unknown planted fault '{fault}'"
        (_fault_dir() / f"{kit}__{fault}.json").write_text(
            json.dumps({"kit": kit, "fault": fault, "check": check, "caught": bool(caught), "detail": detail}))
    return record


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    from zapshift import KITS, build_root
    d = build_root() / "ci_faults"
    got = {}
    for f in sorted(d.glob("*.json")) if d.exists() else []:
        r = json.loads(f.read_text())
        got[r["kit"], r["fault"]] = r
    if not got:
        return
    tr = terminalreporter
    tr.section("planted faults: each must be CAUGHT by its check")
    tr.write_line(f"{'kit':8s} {'fault':18s} {'check expected to catch it':32s} caught")
    for k in KITS:
        for fault, check in EXPECTED_FAULTS:
            r = got.get((k, fault))
            caught = "not run" if r is None else ("yes" if r["caught"] else "NO")
            tr.write_line(f"{k:8s} {fault:18s} {check:32s} {caught}")
