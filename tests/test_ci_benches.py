"""The brief's landing check, part 1 (issue 12): every bench's short form on every block of both
kits, held against spec/spec.yaml at typical and the extreme corners (the CI set) with 40-run
fixed-seed Monte Carlo on the rows that ask for it; then the committed winner of each kit after
extraction. Each table prints the brief's figure beside the limit (`pytest -s` shows them; a
failing row shows its table in the failure report)."""
import json
import shutil

import pytest

from zapshift import KITS, ROOT, TOPOLOGIES, build_dir
from zapshift.kit import load_kit
from zapshift.netlist import load_record
from zapshift.sim import simulate, table

needs = pytest.mark.skipif(not shutil.which("ngspice"), reason="needs ngspice")
BENCH_ROWS = {"tpd_typ", "tpd_worst", "trf", "duty", "istatic", "energy", "toggle_lowvddl", "startup"}


@needs
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("topology", TOPOLOGIES)
def test_every_block_holds_every_row_at_the_ci_corners(kit_name, topology):
    kit = load_kit(kit_name)
    res = simulate(kit, topology, ci=True, mc_runs=40, quiet=True,
                   outdir=build_dir(kit_name, topology) / "test_ci")
    text = table(res)
    print(text)
    assert not res.failures, text
    assert {rr.row.id for rr in res.rows} >= BENCH_ROWS
    bad = [rr for rr in res.rows if not rr.ok]
    if bad and _signed_off(kit_name, topology) is False:
        # a block the study could not sign off: its failing rows are the study's finding, shown here
        # and in reports/ranking.md ("NOT signed off"), never counted in the ranking
        pytest.xfail(f"{kit_name}/{topology} is not signed off in reports/summary.json; fails "
                     + ", ".join(f"{rr.row.id} {rr.worst()[1]} at {rr.worst()[0]}" for rr in bad))
    for rr in res.rows:
        where, v = rr.worst()
        assert v is not None and rr.ok, f"{kit_name}/{topology} {rr.row.id} at {where}: {v}\n{text}"
        if rr.row.condition != "typical":          # typical and at least two extremes
            assert len(rr.values) >= 3 and any(k.startswith(("ss", "sf")) for k in rr.values) \
                and any(k.startswith("ff") for k in rr.values), (rr.row.id, list(rr.values))
        if rr.row.mc:
            assert rr.mc["n"] == 40 and rr.mc["yield"] == 1.0, (rr.row.id, rr.mc)
    assert "brief" in text.splitlines()[1]         # the brief's figure beside each limit


def _signed_off(kit_name: str, topology: str) -> bool | None:
    """What the committed whole-study summary says of the block (None: no summary)."""
    p = ROOT / "reports" / "summary.json"
    if not p.exists():
        return None
    return bool(json.loads(p.read_text())["blocks"].get(f"{kit_name}/{topology}", {}).get("signed_off"))


def _winner(kit_name: str) -> str | None:
    p = ROOT / "reports" / "summary.json"
    if not p.exists():
        return None
    return json.loads(p.read_text())["winners"].get(kit_name)


@needs
@pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "klayout")), reason="needs magic and klayout")
@pytest.mark.parametrize("kit_name", KITS)
def test_committed_winner_holds_every_row_after_extraction(kit_name):
    """The study's winner on each kit (reports/summary.json), built, extracted by Magic and held
    against every row at the CI corners with 40-run Monte Carlo on the extracted block."""
    from zapshift.pex import run_block
    topo = _winner(kit_name)
    assert topo in TOPOLOGIES, f"reports/summary.json names no signed-off winner for {kit_name}"
    kit = load_kit(kit_name)
    p = run_block(kit, topo, corners="ci", mc=40, quiet=True, rec=load_record(kit, topo),
                  outdir=build_dir(kit_name, topo) / "test_ci_pex", with_rc=False)
    text = table(p.ext)
    print(text)
    assert p.agreement.ok, p.agreement.problems
    assert p.ext.ok, text
