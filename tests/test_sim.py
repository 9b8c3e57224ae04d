"""Benches, corners and Monte Carlo: the planner, failures, reproducibility, the planted pull-down
fault (every block held at the CI corners: tests/test_ci_benches.py)."""
import copy
import math

import pytest

from zapshift import KITS, TOPOLOGIES, build_dir
from zapshift.kit import load_kit
from zapshift.netlist import load_record
from zapshift.sim import MC_CHUNK, plan, simulate, table
from zapshift.spec import load_spec


@pytest.mark.parametrize("kit_name", KITS)
def test_planted_fault_minimum_pull_down_fails_low_supply_toggle(kit_name, fault_table):
    """Cross-coupled pull-downs shrunk to the kit's minimum width: the shifter cannot flip at
    0.8 x VDDL at the worst contention corner, so the toggle row FAILS (the real sizing passes it
    in the test above)."""
    kit = load_kit(kit_name)
    rec = copy.deepcopy(load_record(kit, "cross_coupled"))
    wmin = kit.device("hv_nmos")["wmin"]
    for n in ("MN1", "MN2"):
        rec["shifter"][n] = {"w": wmin, "l": kit.device("hv_nmos")["lmin"], "nf": 1}
    res = simulate(kit, "cross_coupled", rec=rec, ci=True, mc_runs=0, rows=["toggle_lowvddl"], quiet=True,
                   outdir=build_dir(kit_name, "cross_coupled") / "test_fault_pulldown")
    (rr,) = res.rows
    where, v = rr.worst()
    fault_table(kit_name, "pulldown_min", not rr.ok and not res.ok, f"swing {v} % at {where}")
    assert not rr.ok and not res.ok
    assert v is not None and v < rr.row.limit, f"swing {v} % at {where}"


def test_failed_simulation_is_reported_and_fails_its_rows(monkeypatch):
    """A block that does not simulate is never dropped: each run is listed with deck and log, and
    every row it serves FAILS."""
    import zapshift.sim as sim
    kit = load_kit("sg13g2")
    monkeypatch.setattr(sim, "render_block", lambda kit, rec, out: out.write_text(
        ".subckt cross_coupled IN OUT VDDL VDDH VSS\nXBAD IN OUT VSS no_such_model w=1u l=1u\n.ends\n"))
    res = simulate(kit, "cross_coupled", ci=True, mc_runs=0, rows=["trf", "istatic"], quiet=True,
                   outdir=build_dir("sg13g2", "cross_coupled") / "test_broken")
    assert res.failures and all(f["deck"].endswith(".cir") and f["log"].endswith(".log") for f in res.failures)
    assert all(not rr.ok for rr in res.rows)
    assert "FAILED RUN" in table(res)


def test_monte_carlo_is_reproducible_and_varies():
    kit = load_kit("sg13g2")
    runs = []
    for i in range(2):
        res = simulate(kit, "cross_coupled", ci=True, mc_runs=4, rows=["duty"], quiet=True,
                       outdir=build_dir("sg13g2", "cross_coupled") / f"test_mc{i}")
        runs.append(res.rows[0].mc)
    assert runs[0] == runs[1]
    assert runs[0]["sigma"] > 0


def test_plan_splits_monte_carlo_independent_of_cores():
    spec = load_spec()
    jobs, feeds = plan(spec, ci=True, mc_runs=25, rows=["duty"])
    mc = [j for j in jobs if j.mc]
    assert [j.mc["n"] for j in mc] == [MC_CHUNK, MC_CHUNK, 5]
    assert len({j.mc["seed"] for j in mc}) == 3
    assert sum(1 for _, s, use in feeds["duty"] if s and use == "mc") == 25
