"""The sizing optimiser: the search loop on a toy problem with a known optimum (constraints held,
resume reuses finished trials, a seed gives the same study whatever --jobs is), candidates on the
drawable grid, and a short real run that yields a feasible, DRC/LVS-clean point."""
import math
import shutil
import threading

import pytest

from zapshift import TOPOLOGIES, build_dir
from zapshift.kit import load_kit
from zapshift.netlist import SHIFTER_ROLES, load_record, on_grid
from zapshift.optimise import (Evaluation, feasible, local_step, make_study, nearest, params_of, run_study, seeds, settings, space,
                               suggest, violation)
from zapshift.spec import load_spec


def _toy(counter=None):
    """minimise x + y subject to x * y >= 1 and x <= 3: optimum x = y = 1, area 2.
    Returns (propose, evaluate) for run_study."""
    lock = threading.Lock()

    def propose(trial):
        return {"x": trial.suggest_float("x", 0.1, 4.0), "y": trial.suggest_float("y", 0.1, 4.0)}

    def evaluate(number, rec):
        x, y = rec["x"], rec["y"]
        if counter is not None:
            with lock:
                counter.append((x, y))
        return Evaluation(x + y, {"block": x + y}, None, {"product": 1.0 - x * y, "x": x - 3.0}, {"x": x, "y": y}, 2)
    return propose, evaluate


def test_toy_problem_respects_constraints_and_finds_the_optimum(tmp_path):
    study = make_study("toy", f"sqlite:///{tmp_path / 'toy.db'}", seed=3, startup_trials=20)
    run_study(study, 120, *_toy(), ["product", "x"], jobs=2, batch=4, quiet=True)
    best = feasible(study)
    assert best, "no feasible toy point"
    x, y = best[0].user_attrs["figures"]["x"], best[0].user_attrs["figures"]["y"]
    assert x * y >= 1.0 and x <= 3.0                          # the chosen point holds every constraint
    assert best[0].value == pytest.approx(2.0, abs=0.15)     # and sits near the known optimum
    infeasible = [t for t in study.trials if not t.user_attrs["feasible"]]
    assert infeasible and all(max(t.constraints.values()) > 0 for t in infeasible)


def test_resume_reuses_finished_trials_and_reruns_an_interrupted_one(tmp_path):
    url = f"sqlite:///{tmp_path / 'resume.db'}"
    calls = []
    study = make_study("toy", url, seed=5, startup_trials=4)
    run_study(study, 6, *_toy(calls), ["product", "x"], jobs=1, batch=2, quiet=True)
    assert len(calls) == 6
    first = [(t.number, t.value) for t in study.trials]
    # an interrupted run leaves a trial RUNNING: resuming closes it and asks its parameters again
    t = study.ask()
    interrupted = {"x": t.suggest_float("x", 0.1, 4.0), "y": t.suggest_float("y", 0.1, 4.0)}
    again = make_study("toy", url, seed=5, startup_trials=4)            # a new process, same storage
    calls.clear()
    run_study(again, 10, *_toy(calls), ["product", "x"], jobs=1, batch=2, quiet=True)
    assert len(calls) == 4                                              # only the missing ones ran
    assert calls[0] == pytest.approx((interrupted["x"], interrupted["y"]))
    assert [(t.number, t.value) for t in again.trials[:6]] == first


def test_refinement_without_a_feasible_point_perturbs_the_nearest_miss(tmp_path):
    """x * y >= 5 with x, y <= 2 cannot hold: no trial is feasible, and the refinement phase then
    enqueues perturbations of the full-stage trial that missed by the least."""
    def propose(trial):
        return {"x": trial.suggest_float("x", 0.1, 2.0), "y": trial.suggest_float("y", 0.1, 2.0)}

    def evaluate(number, rec):
        x, y = rec["x"], rec["y"]
        return Evaluation(x + y, {"block": x + y}, None, {"product": 5.0 - x * y}, {"x": x, "y": y}, 2)
    study = make_study("toy", f"sqlite:///{tmp_path / 'miss.db'}", seed=2, startup_trials=6)
    run_study(study, 12, propose, evaluate, ["product"], jobs=1, batch=4, quiet=True)
    assert not feasible(study)
    near = nearest(study)
    assert near and all(t.user_attrs["figures"]["x"] * t.user_attrs["figures"]["y"]
                        <= near[0].user_attrs["figures"]["x"] * near[0].user_attrs["figures"]["y"] + 1e-12
                        for t in study.trials)
    before = len(study.get_trials(deepcopy=False))
    local_step(study, 12, 3, 0, seed=2, sigma=0.1)
    waiting = [t for t in study.get_trials(deepcopy=False) if t.state.name == "WAITING"]
    assert len(study.get_trials(deepcopy=False)) == before + 3 and len(waiting) == 3
    for t in waiting:                       # each is a small step from the nearest miss
        for k in ("x", "y"):
            assert t.system_attrs["fixed_params"][k] == pytest.approx(near[0].params[k], rel=0.6)


def test_seed_gives_the_same_study_whatever_jobs(tmp_path):
    vals = []
    for jobs in (1, 3):
        study = make_study("toy", f"sqlite:///{tmp_path / f'j{jobs}.db'}", seed=11, startup_trials=6)
        run_study(study, 16, *_toy(), ["product", "x"], jobs=jobs, batch=4, quiet=True)
        vals.append([round(t.value, 9) for t in study.trials])
    assert vals[0] == vals[1]


@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
@pytest.mark.parametrize("topology", list(SHIFTER_ROLES))
def test_candidates_are_valid_records_on_the_drawable_grid(kit_name, topology, tmp_path):
    import optuna
    kit = load_kit(kit_name)
    st, sp = settings(), space(kit)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=1))
    for _ in range(30):
        t = study.ask()
        rec = suggest(t, kit, topology, st, sp)          # validate_record inside: grid, limits, types
        for d in list(rec["shifter"].values()) + [x for s in rec["driver"] for x in s.values()]:
            assert isinstance(d["nf"], int) and d["nf"] >= 1
        study.tell(t, 0.0)
    # the committed record seeds a new study; its parameters rebuild a close record
    rec = load_record(kit, topology)
    ps = seeds(kit, rec, st, sp)
    assert ps[0] == params_of(kit, rec, st, sp) and len(ps) >= 2
    fixed = optuna.trial.FixedTrial(ps[0])
    again = suggest(fixed, kit, topology, st, sp)
    # the search space holds every committed record exactly (its warm start is the record itself,
    # not a neighbour: a hand-sized record mapped to another point once failed where it signs off)
    # (the enable variants were tuned by hand off the grid of l factors and contention ranges)
    assert again["driver"][-1]["n"]["w"] == pytest.approx(rec["driver"][-1]["n"]["w"], rel=0.05)
    if topology not in TOPOLOGIES:
        return
    size = lambda d: (d["w"], d["l"], d["nf"])  # noqa: E731
    assert {n: size(d) for n, d in again["shifter"].items()} == {n: size(d) for n, d in rec["shifter"].items()}
    assert [(size(s["n"]), size(s["p"])) for s in again["driver"]] == \
        [(size(s["n"]), size(s["p"])) for s in rec["driver"]]
    assert again["dummy"] == bool(rec.get("dummy"))


def test_violation_signs():
    spec = load_spec()
    tpd = spec.row("tpd_typ")
    assert violation(tpd, 2.0, 0.05) < 0 < violation(tpd, 2.9, 0.05)
    sw = spec.row("toggle_lowvddl")
    assert violation(sw, 100.0, 0.05) < 0 < violation(sw, 92.0, 0.05)
    assert violation(tpd, None, 0.05) > 0 and violation(tpd, math.inf, 0.05) > 0


@pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "klayout", "ngspice")), reason="needs the EDA tools")
def test_short_real_run_yields_a_feasible_clean_point(tmp_path, monkeypatch):
    """Three trials from the designer's seeds on SG13G2 cross-coupled (storage in tmp): at least one
    is feasible on the extracted block at the CI corners, and it is DRC and LVS clean."""
    from zapshift import optimise
    from zapshift.layout import backend, build
    kit = load_kit("sg13g2")
    monkeypatch.setattr(optimise, "build_dir", lambda k, t=None: build_dir(k, "_test_optimise"))
    study = optimise.search(kit, "cross_coupled", 3, storage=f"sqlite:///{tmp_path / 'real.db'}", jobs=3,
                            quiet=True)
    got = feasible(study)
    assert got, [t.user_attrs.get("figures") for t in study.trials]
    rec = got[0].user_attrs["record"]
    b = build(kit, "cross_coupled", rec=rec, outdir=tmp_path / "layout")
    be = backend(kit)
    assert all(c.clean for c in be.drc(kit, b)), "DRC"
    assert be.lvs(kit, b, rec).clean, "LVS"


def test_within_limits_holds_the_table_not_the_margins():
    """A nearest miss is signed off only when every figure it measured holds the limit itself."""
    import optuna
    from zapshift.optimise import row_ids, within_limits
    spec = load_spec()
    ok = {r: (spec.row(r).limit * (0.99 if spec.row(r).kind == "max" else 1.01)) for r in row_ids(spec)}

    def trial(figs, stage=2):
        return optuna.trial.create_trial(value=1.0, user_attrs={"figures": figs, "stage": stage, "error": None})
    assert within_limits(trial(ok), spec)                       # 1 % inside every limit: inside
    assert not within_limits(trial({**ok, "energy": 30.2}), spec)   # over one limit
    assert not within_limits(trial({k: v for k, v in ok.items() if k != "duty"}), spec)  # a row not measured
    assert not within_limits(trial(ok, stage=1), spec)          # stopped after the first stage
