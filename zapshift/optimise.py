"""Sizing: the smallest drawn block that holds every spec row after extraction.

    python -m zapshift optimise --kit K --topology T [--trials N] [--storage URL] [--jobs J] [--seed S]

Design variables (spec/optimise.yaml, kits/<kit>.yaml `optimise`): every shifter device's W and L
(symmetric halves tied, netlist.SHIFTER_PAIRS), the driver's stage count, last-stage NMOS width,
taper, Wp/Wn of every stage, the finger width the driver is folded to, and the dummy load; each
candidate is snapped to the kit's drawable grid (netlist.snap_wf) before it is built.

Objective: the block's drawn area, from the cell boundary the layout generator draws for the
candidate. Constraints (Optuna, one named trial.set_constraint per row; Optuna 5 deprecates
constraints_func in its favour): every spec row with a bench, measured on the
candidate's Magic extraction (C only) at the CI corner set, each with the margin of
spec/optimise.yaml; the shifter and driver area rows. The evaluation is staged: the slow and the
worst-contention corners of the rows that fail most run first, and a candidate that fails them
stops there.

Storage: an Optuna study in SQLite under build/<kit>/<topology>/optimise/ (any Optuna storage URL
with --storage, e.g. postgresql://user@host/db to spread one search over several machines: start
the same command on each). The study is named after a hash of everything that decides a trial's
outcome (spec, kit, templates, layout generator, optimiser settings), so a re-run with unchanged
inputs resumes it: finished trials are reused, interrupted ones re-run. Candidates are asked in
fixed batches and told in order, so a seed gives the same study whatever --jobs is.

After the search the feasible points are verified best first on the extracted block at the full
corner set with 40-run Monte Carlo, DRC and LVS; the first that passes becomes the sizing record
netlists/<kit>/<topology>.yaml (+ .spice), the trials go to reports/<kit>/<topology>/trials.csv.
"""
from __future__ import annotations

import csv
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, TOPOLOGIES, ZapError, build_dir
from .kit import Kit, load_kit
from .netlist import (CONTENTION, DUMMY_LOAD, load_record, SHIFTER_PAIRS, SHIFTER_ROLES, render_block, snap_wf, validate_record,
                      write_record)
from .spec import Spec, load_spec
from .yamlio import load_yaml, need

SETTINGS = ROOT / "spec" / "optimise.yaml"
BIG = 10.0          # constraint value of a figure that could not be measured


# ------------------------------------------------------------------------------------ settings
def settings(path: Path = SETTINGS) -> dict:
    d = load_yaml(path)
    for key in ("margins", "first_stage", "l_factors", "stages", "trials", "batch", "startup_trials", "seed",
                "verify_candidates"):
        need(d, key, path, "")
    for k, v in d["margins"].items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 <= v < 1:
            raise ZapError(f"{path}: field 'margins.{k}' should be a fraction in [0, 1), got {v!r}")
    return d


def space(kit: Kit) -> dict:
    o = kit.data.get("optimise")
    if not isinstance(o, dict):
        raise ZapError(f"{kit.path}: missing field 'optimise' (the sizing search space)")
    def check_range(key: str, v) -> None:
        if not isinstance(v, list) or len(v) != 2 or not all(isinstance(x, (int, float)) and x > 0 for x in v) \
                or v[0] >= v[1]:
            raise ZapError(f"{kit.path}: field 'optimise.{key}' should be [low, high], got {v!r}")
    for key in ("wn_last", "ratio", "ratio_last", "taper", "finger", "contention"):
        check_range(key, need(o, key, kit.path, "optimise.", list))
    need(o, "shifter_w", kit.path, "optimise.", dict)
    need(o, "wn_first_min", kit.path, "optimise.", (int, float))
    check_range("skew", o.get("skew", SKEW))
    by = o.get("contention_by") or {}
    if not isinstance(by, dict):
        raise ZapError(f"{kit.path}: field 'optimise.contention_by' should map topology to [low, high], got {by!r}")
    for t, v in by.items():
        check_range(f"contention_by.{t}", v)
    return o


SKEW = [0.5, 2.0]     # default range of an inner driver stage's width against the geometric taper


def contention_range(sp: dict, topology: str) -> list:
    """The contention-ratio range of `topology`: the kit's `contention_by` entry, else `contention`."""
    return (sp.get("contention_by") or {}).get(topology, sp["contention"])


def _polarity(role: str) -> str:
    return "p" if role.endswith("pmos") else "n"


def inputs_hash(kit: Kit, topology: str, extra: dict | None = None) -> str:
    """Everything that decides a trial's outcome: the flow's inputs (signoff.flow_hash: spec, kit,
    templates, layout generator, benches, extraction) plus the optimiser's code and settings."""
    import inspect
    from .signoff import flow_hash
    h = hashlib.sha256(flow_hash(kit, topology).encode())
    h.update(SETTINGS.read_bytes())
    # the optimiser's code that decides what is proposed and how it scores (not its reports)
    for fn in DECIDES:
        h.update(inspect.getsource(globals()[fn]).encode())
    h.update(json.dumps(extra or {}, sort_keys=True).encode())
    return h.hexdigest()[:12]


# the functions whose source names the study (inputs_hash): a change to any of them starts a new one
DECIDES = ("settings", "space", "contention_range", "_polarity", "_dev", "suggest", "params_of", "seeds",
           "Evaluation", "violation", "evaluate", "row_ids", "make_study", "run_study", "search", "local_step",
           "feasible", "nearest")


# ------------------------------------------------------------------------------------ candidates
def _dev(kit: Kit, role: str, w: float, l: float, finger) -> dict:
    """A device on the drawable grid, folded to `finger` (a width, or {'n': w, 'p': w} by polarity)."""
    d = kit.device(role)
    if isinstance(finger, dict):
        finger = finger[_polarity(role)]
    w = max(w, d["wmin"])
    nf = max(1, math.ceil(w / min(finger, d["wfmax"]) - 1e-9))
    g = float(d.get("grid", 0.005))
    l = round(round(l / g) * g, 6)
    return {"w": snap_wf(d, w, nf), "l": l, "nf": nf}


def suggest(trial, kit: Kit, topology: str, st: dict, sp: dict) -> dict:
    """A sizing record from the trial's parameters (on the drawable grid)."""
    roles = SHIFTER_ROLES[topology]
    # fold widths per polarity: the NMOS and PMOS rows of the layout take their own heights
    finger = {x: trial.suggest_float(f"finger_{x}", *sp["finger"]) for x in "np"}
    shifter = {}
    pullup = {pu: pd for pd, pu in CONTENTION[topology]}
    groups = sorted(SHIFTER_PAIRS[topology], key=lambda g: "_".join(g) in pullup)   # pull-downs first
    for group in groups:
        role = roles[group[0]]
        dev = kit.device(role)
        lo, hi = sp["shifter_w"]["lv" if role.startswith("lv") else "hv"]
        key = "_".join(group)
        lf = trial.suggest_categorical(f"lf_{key}", st["l_factors"])
        l = dev["lmin"] * lf
        if key in pullup:
            # the pull-up from the contention ratio (W/L)pd / (W/L)pu against its pull-down: at the
            # minimum width a weaker pull-up takes a longer gate instead
            pd = shifter[pullup[key].split("_")[0]]
            k = trial.suggest_float(f"k_{pullup[key]}", *contention_range(sp, topology), log=True)
            wl = pd["w"] / pd["l"] / k
            w = wl * l
            if w < dev["wmin"]:
                w, l = dev["wmin"], dev["wmin"] / wl
            w = min(w, hi)
        else:
            w = trial.suggest_float(f"w_{key}", lo, hi, log=True)
        for n in group:
            shifter[n] = _dev(kit, role, w, l, finger)
    n = trial.suggest_categorical("stages", st["stages"])
    wn_last = trial.suggest_float("wn_last", *sp["wn_last"], log=True)
    taper = trial.suggest_float("taper", *sp["taper"], log=True)
    driver = []
    for k in range(1, n + 1):
        r = trial.suggest_float(f"ratio{k}" if k < n else "ratio_last",
                                *(sp["ratio"] if k < n else sp["ratio_last"]), log=True)
        # an inner stage may leave the geometric taper (skew x its width): a designer's chain is
        # rarely geometric, e.g. a wider second stage that the shifter's slow edge drives
        skew = trial.suggest_float(f"skew{k}", *sp.get("skew", SKEW), log=True) if 1 < k < n else 1.0
        wn = max(sp["wn_first_min"], wn_last / taper ** (n - k) * skew)
        driver.append({"n": _dev(kit, "hv_nmos", wn, kit.device("hv_nmos")["lmin"], finger),
                       "p": _dev(kit, "hv_pmos", wn * r, kit.device("hv_pmos")["lmin"], finger)})
    dummy = trial.suggest_categorical("dummy", [True, False]) if topology in DUMMY_LOAD else False
    rec = {"kit": kit.name, "topology": topology, "source": f"optimiser trial {trial.number}",
           "dummy": dummy, "shifter": shifter, "driver": driver}
    return validate_record(kit, rec, Path(f"optimiser trial {trial.number}"))


def params_of(kit: Kit, rec: dict, st: dict, sp: dict) -> dict:
    """The trial parameters closest to a sizing record (the committed record seeds a new study)."""
    clip = lambda v, lo, hi: min(max(v, lo), hi)  # noqa: E731
    topo = rec["topology"]
    roles = SHIFTER_ROLES[topo]
    drv = rec["driver"]
    devs = [(roles[n], d) for n, d in rec["shifter"].items()] + \
        [(f"hv_{s}mos", stage[s]) for stage in drv for s in ("n", "p")]
    p = {f"finger_{x}": clip(max(d["w"] / d["nf"] for r, d in devs if _polarity(r) == x), *sp["finger"])
         for x in "np"}
    pullup = {pu: pd for pd, pu in CONTENTION[topo]}
    for group in SHIFTER_PAIRS[topo]:
        role = roles[group[0]]
        d = rec["shifter"][group[0]]
        key = "_".join(group)
        lf = d["l"] / kit.device(role)["lmin"]
        p[f"lf_{key}"] = min(st["l_factors"], key=lambda f: abs(f - lf))
        if key in pullup:
            pd = rec["shifter"][pullup[key].split("_")[0]]
            p[f"k_{pullup[key]}"] = clip((pd["w"] / pd["l"]) / (d["w"] / d["l"]), *contention_range(sp, topo))
        else:
            p[f"w_{key}"] = clip(d["w"], *sp["shifter_w"]["lv" if role.startswith("lv") else "hv"])
    n = len(drv)
    p["stages"] = min(st["stages"], key=lambda s: abs(s - n))
    p["wn_last"] = clip(drv[-1]["n"]["w"], *sp["wn_last"])
    t = (drv[-1]["n"]["w"] / drv[0]["n"]["w"]) ** (1 / (n - 1)) if n > 1 else sp["taper"][0]
    p["taper"] = clip(t, *sp["taper"])
    m = p["stages"]
    for k in range(1, m + 1):
        d = drv[min(k, n) - 1] if k < m else drv[-1]
        p[f"ratio{k}" if k < m else "ratio_last"] = clip(d["p"]["w"] / d["n"]["w"],
                                                        *sp["ratio" if k < m else "ratio_last"])
        if 1 < k < m:       # the inner stage's width against the geometric chain
            geo = p["wn_last"] / p["taper"] ** (m - k)
            p[f"skew{k}"] = clip(d["n"]["w"] / geo if m == n else 1.0, *sp.get("skew", SKEW))
    if topo in DUMMY_LOAD:
        p["dummy"] = bool(rec.get("dummy"))
    return p


def seeds(kit: Kit, rec: dict, st: dict, sp: dict) -> list[dict]:
    """A designer's first guesses, enqueued before the sampler's own: the committed record, and
    the same with what the first extracted runs asked for: a last stage 30 % stronger fed by a
    gentler taper, a first stage skewed to trip early on the shifter's slow (pull-up) edge."""
    base = params_of(kit, rec, st, sp)
    clip = lambda v, lo, hi: min(max(v, lo), hi)  # noqa: E731
    out = [base]
    for stages in (base["stages"], min(base["stages"] + 1, max(st["stages"]))):
        p = dict(base)
        p["stages"] = stages
        p["wn_last"] = clip(base["wn_last"] * 1.3, *sp["wn_last"])
        p["taper"] = clip((p["wn_last"] / max(sp["wn_first_min"], 1.0)) ** (1 / max(1, stages - 1)), *sp["taper"])
        for k in range(1, stages):
            p[f"ratio{k}"] = clip(0.35 if k == 1 else base.get(f"ratio{k}", base["ratio_last"]), *sp["ratio"])
            if k > 1:
                p[f"skew{k}"] = 1.0                   # these variants are geometric chains
        p = {x: v for x, v in p.items() if not (x.startswith("skew") and int(x[4:]) >= stages)}
        out.append(p)
    return out


# ------------------------------------------------------------------------------------ evaluation
@dataclass
class Evaluation:
    area: float | None
    areas: dict = field(default_factory=dict)
    utilisation: float | None = None
    constraints: dict = field(default_factory=dict)   # row id -> value (<= 0 holds)
    figures: dict = field(default_factory=dict)       # row id -> worst value at the corners run
    stage: int = 0                                    # 1: stopped after the first stage, 2: full CI set
    error: str | None = None

    @property
    def feasible(self) -> bool:
        return self.error is None and self.stage == 2 and all(v <= 0 for v in self.constraints.values())


def violation(row, value, margin: float) -> float:
    """Normalised constraint value: <= 0 when the row holds with its margin (always for a row that is
    information only at this kit point, spec 'hold_at')."""
    if not getattr(row, "held", True):
        return -1.0
    if value is None or not math.isfinite(value):
        return BIG
    if row.kind == "max":
        return (value - row.limit * (1 - margin)) / row.limit
    return (row.limit * (1 + margin) - value) / row.limit


def evaluate(kit: Kit, rec: dict, work: Path, st: dict, spec: Spec, jobs: int | None = None) -> Evaluation:
    """Build, extract (C only), check the extraction against the schematic, then the staged benches
    on the extracted block at the CI corners."""
    from . import pex, sim
    from .layout import build
    topo = rec["topology"]
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        # (a kit backend that is not thread-safe serialises its own builds: SG13G2's PCells)
        built = build(kit, topo, rec=rec, outdir=work / "layout")
    except ZapError as e:
        return Evaluation(None, error=f"layout: {e}")
    ev = Evaluation(built.areas["block"], dict(built.areas), built.extra.get("utilisation"))
    m = st["margins"]
    for rid, key in (("area_shifter", "shifter"), ("area_driver", "driver")):
        ev.constraints[rid] = violation(spec.row(rid), built.areas[key], m.get(rid, 0.0))
        ev.figures[rid] = built.areas[key]
    try:
        ext = pex.extract(kit, built, "c", work)
        agr = pex.compare(kit, render_block(kit, rec), ext.text)
    except ZapError as e:
        ev.error = f"extraction: {e}"
        return ev
    if not agr.ok:
        ev.error = "extraction differs from the schematic: " + "; ".join(agr.problems[:3])
        return ev
    fs = st["first_stage"]
    first = lambda r, c: r.id in fs["rows"] and c.process in fs["processes"]  # noqa: E731
    rest = lambda r, c: not first(r, c)  # noqa: E731
    for stage, keep, rows in ((1, first, fs["rows"]), (2, rest, None)):
        res = sim.simulate(kit, topo, rec=rec, ci=True, mc_runs=0, rows=rows, jobs=jobs, quiet=True,
                           outdir=work / f"sim{stage}", spec=spec, waves=False, view="extracted",
                           block_text=ext.text, keep=keep)
        for rr in res.rows:
            if not rr.values:
                continue
            _, v = rr.worst()
            old = ev.figures.get(rr.row.id)
            worse = v is None or old is None or (v > old if rr.row.kind == "max" else v < old)
            if rr.row.id not in ev.figures or worse:
                ev.figures[rr.row.id] = v
            c = violation(rr.row, v, m.get(rr.row.id, 0.0))
            ev.constraints[rr.row.id] = max(c, ev.constraints.get(rr.row.id, -math.inf))
        ev.stage = stage
        if res.failures:
            ev.error = f"simulation failed: {res.failures[0]['error']} ({res.failures[0]['log']})"
            return ev
        if any(v > 0 for v in ev.constraints.values()):
            break
    return ev


# ------------------------------------------------------------------------------------ the search
def row_ids(spec: Spec) -> list[str]:
    return [r.id for r in spec.rows if r.bench or (r.measure or "").startswith("area")]


def make_study(name: str, url: str, seed: int, startup_trials: int):
    """An Optuna study (created or loaded) with the seeded TPE sampler."""
    import optuna
    import warnings
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        # constraints come from trial.set_constraint (Optuna 5 deprecates constraints_func)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, group=True,
                                             n_startup_trials=int(startup_trials))
    try:
        return optuna.create_study(study_name=name, storage=url, sampler=sampler, direction="minimize",
                                   load_if_exists=True)
    except Exception as e:      # a bad URL or an unreachable database: one message
        raise ZapError(f"optimise: cannot open Optuna storage '{url}': {e}") from None


def open_study(kit: Kit, topology: str, storage: str | None, seed: int, st: dict):
    d = build_dir(kit.name, topology) / "optimise"
    d.mkdir(parents=True, exist_ok=True)
    url = storage or f"sqlite:///{d / 'study.db'}"
    name = f"zapshift-{kit.name}-{topology}-{inputs_hash(kit, topology, {'seed': seed})}"
    return make_study(name, url, seed, st["startup_trials"]), url


def _progress(quiet: bool, total: int):
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
    return Progress(TextColumn("[bold]{task.description}"), BarColumn(), MofNCompleteColumn(),
                    TextColumn("{task.fields[info]}"), TimeElapsedColumn(), disable=quiet)


def run_study(study, trials: int, propose, evaluate_fn, ids: list[str], jobs: int = 1, batch: int = 4,
              quiet: bool = False, label: str = "optimise", before_batch=None):
    """The ask-and-tell loop: rounds of `batch` trials, each proposed in turn in this thread
    (propose(trial) -> record: the sampler's draws never interleave) and evaluated `jobs` at a time
    (evaluate_fn(trial number, record) -> Evaluation), told in ask order, so a seed gives the same
    study whatever `jobs` is; until the study holds `trials` finished trials. Trials left RUNNING
    by an interrupted run are closed as failed and their parameters asked again first."""
    import optuna
    from concurrent.futures import ThreadPoolExecutor
    for t in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        study.tell(t.number, state=optuna.trial.TrialState.FAIL)
        study.enqueue_trial(t.params, skip_if_exists=False)

    def done():
        return [t for t in study.get_trials(deepcopy=False) if t.state == optuna.trial.TrialState.COMPLETE]

    with _progress(quiet, trials) as bar:
        task = bar.add_task(label, total=trials, info="")
        while True:
            finished = done()
            bar.update(task, completed=min(len(finished), trials), info=_info(finished))
            if len(finished) >= trials:
                break
            asked = []
            out = {}
            if before_batch is not None:
                before_batch(study, len(finished), min(batch, trials - len(finished)))
            try:
                for _ in range(min(batch, trials - len(finished))):
                    t = study.ask()
                    asked.append(t)
                    out[t.number] = propose(t)
                with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
                    futs = {pool.submit(_timed, evaluate_fn, t.number, out[t.number]): t for t in asked}
                    for f, t in futs.items():
                        out[t.number] = (out[t.number], *f.result())
            except BaseException:
                for t in asked:
                    if not isinstance(out.get(t.number), tuple):
                        study.tell(t, state=optuna.trial.TrialState.FAIL)
                raise
            for t in asked:                                  # told in ask order: deterministic
                rec, ev, secs = out[t.number]
                cons = [BIG] * len(ids) if ev.error else [ev.constraints.get(i, 0.0) for i in ids]
                for i, c in zip(ids, cons):
                    t.set_constraint(i, c)
                t.set_user_attr("record", rec)
                t.set_user_attr("areas", ev.areas)
                t.set_user_attr("utilisation", ev.utilisation)
                t.set_user_attr("figures", ev.figures)
                t.set_user_attr("stage", ev.stage)
                t.set_user_attr("feasible", ev.feasible)
                t.set_user_attr("error", ev.error)
                t.set_user_attr("seconds", round(secs, 1))
                study.tell(t, ev.area if ev.area is not None else 1e6)
    return study


def _timed(fn, number, rec):
    t0 = time.monotonic()
    ev = fn(number, rec)
    return ev, time.monotonic() - t0


def search(kit: Kit, topology: str, trials: int, storage: str | None = None, jobs: int = 1,
           seed: int | None = None, quiet: bool = False, spec: Spec | None = None,
           ngspice_jobs: int | None = None, work: Path | None = None):
    """Run (or resume) the block's study until it holds `trials` finished trials. Returns it."""
    from .ngspice import cores
    st = settings()
    sp = space(kit)
    spec = spec or load_spec()
    seed = st["seed"] if seed is None else seed
    study, url = open_study(kit, topology, storage, seed, st)
    if not study.get_trials(deepcopy=False):
        # a new study starts from the committed record (hand first cut or an earlier optimum)
        try:
            for params in seeds(kit, load_record(kit, topology), st, sp):
                study.enqueue_trial(params)
        except ZapError:
            pass
    work = Path(work or build_dir(kit.name, topology) / "optimise" / "trials")
    per = ngspice_jobs or max(1, cores() // max(1, jobs))

    local_from = int(round(trials * (1 - float(st.get("local_fraction", 0.0)))))
    return run_study(study, trials, lambda t: suggest(t, kit, topology, st, sp),
                     lambda n, rec: evaluate(kit, rec, work / f"{n:05d}", st, spec, jobs=per),
                     row_ids(spec), jobs=jobs, batch=int(st["batch"]), quiet=quiet,
                     label=f"optimise {kit.name}/{topology}",
                     before_batch=lambda s_, n, k: local_step(s_, n, k, local_from, seed,
                                                              float(st.get("local_sigma", 0.1))))


def local_step(study, finished: int, k: int, local_from: int, seed: int, sigma: float) -> None:
    """The refinement phase (the last `local_fraction` of the budget): each round enqueues k
    perturbations of the best feasible point so far (log-normal steps of `sigma` on the sizes, a
    categorical choice kept with probability 0.8), seeded by the round, so the phase is
    deterministic too. Without a feasible point the phase perturbs the nearest miss instead (the
    full-stage trial with the smallest sum of violations), so a block whose feasible region TPE has
    not hit yet is searched where it is closest. Before the phase TPE proposes alone."""
    import numpy as np
    import optuna
    if finished < local_from:
        return
    best = feasible(study) or nearest(study)
    if not best:
        return
    b = best[0]
    rng = np.random.default_rng(seed * 100003 + finished)
    for _ in range(k):
        p = {}
        for name, v in b.params.items():
            dist = b.distributions[name]
            if isinstance(dist, optuna.distributions.FloatDistribution):
                p[name] = float(min(max(v * math.exp(rng.normal(0.0, sigma)), dist.low), dist.high))
            elif isinstance(dist, optuna.distributions.CategoricalDistribution) and name != "stages" \
                    and rng.random() > 0.8:
                p[name] = dist.choices[int(rng.integers(len(dist.choices)))]
            else:
                p[name] = v
        study.enqueue_trial(p, skip_if_exists=True)


def _info(trials) -> str:
    feas = [t for t in trials if t.user_attrs.get("feasible")]
    best = min((t.value for t in feas), default=None)
    return f"feasible {len(feas)}/{len(trials)}" + (f", best {best:.1f} um^2" if best is not None else "")


def feasible(study) -> list:
    import optuna
    ts = [t for t in study.get_trials(deepcopy=False)
          if t.state == optuna.trial.TrialState.COMPLETE and t.user_attrs.get("feasible")]
    return sorted(ts, key=lambda t: (t.value, t.number))


def nearest(study) -> list:
    """Full-stage trials that were not feasible, the nearest miss first: sorted by the sum of their
    positive constraint values (the normalised violations), then area."""
    import optuna
    out = []
    for t in study.get_trials(deepcopy=False):
        if t.state != optuna.trial.TrialState.COMPLETE or t.user_attrs.get("stage") != 2 or t.user_attrs.get("error"):
            continue
        v = sum(max(0.0, c) for k, c in t.system_attrs.items() if k.startswith("constraints:"))
        out.append((v, t.value, t.number, t))
    return [x[-1] for x in sorted(out, key=lambda x: x[:3])]


def front(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Non-dominated (delay, area) points, both minimised, sorted by delay."""
    out = []
    for d, a in sorted(points):
        if not out or a < out[-1][1]:
            out.append((d, a))
    return out


def write_trials_csv(study, spec: Spec, path: Path) -> Path:
    import optuna
    ids = row_ids(spec)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["trial", "state", "feasible", "stage", "area_block", "area_shifter", "area_driver",
                    "utilisation"] + [f"{i}" for i in ids] + ["seconds", "error", "record"])
        for t in study.get_trials(deepcopy=False):
            if t.state != optuna.trial.TrialState.COMPLETE:
                continue
            a, fig = t.user_attrs.get("areas") or {}, t.user_attrs.get("figures") or {}
            u = t.user_attrs.get("utilisation")
            w.writerow([t.number, t.state.name, int(bool(t.user_attrs.get("feasible"))), t.user_attrs.get("stage"),
                        a.get("block"), a.get("shifter"), a.get("driver"), None if u is None else round(u, 3)]
                       + [None if fig.get(i) is None else round(fig[i], 4) for i in ids]
                       + [t.user_attrs.get("seconds"), t.user_attrs.get("error") or "",
                          json.dumps(t.user_attrs.get("record"), separators=(",", ":"))])
    tmp.replace(path)
    return path


# ------------------------------------------------------------------------------------ verification
def verify(kit: Kit, rec: dict, quiet: bool = False, mc: int = 40, corners: str = "full",
           jobs: int | None = None):
    """The chosen point signed off: full corner set with Monte Carlo on the extracted block, DRC,
    LVS (zapshift.signoff.run, nothing written to reports/)."""
    from .signoff import run
    return run(kit, rec, corners=corners, mc=mc, quiet=quiet, jobs=jobs)


def time_to_optimum(study, number: int) -> float | None:
    """Minutes from the study's first trial to the end of trial `number`."""
    ts = [t for t in study.get_trials(deepcopy=False) if t.datetime_start]
    if not ts:
        return None
    t0 = min(t.datetime_start for t in ts)
    t = next((t for t in ts if t.number == number and t.datetime_complete), None)
    return None if t is None else (t.datetime_complete - t0).total_seconds() / 60


def csv_time_to(kit_name: str, topology: str, number: int) -> tuple[float | None, int | None]:
    """(minutes of candidate evaluation summed over trials 0..number, trials in the file) from the
    committed reports/<kit>/<topology>/trials.csv, or (None, None)."""
    from .rank import trials
    rows = trials(kit_name, topology)
    if not rows:
        return None, None
    secs = [float(r["seconds"]) for r in rows if r.get("seconds") and int(r["trial"]) <= number]
    return (sum(secs) / 60 if secs else None), len(rows)


def benchmark(kit: Kit, topology: str, trials: int = 12) -> str:
    """Trials per minute, serial (one candidate, one ngspice at a time) against parallel (four
    candidates on all cores), on fresh studies with the same seed; and, per committed block, the
    time its study took to reach the committed point. Written to reports/optimise_bench.md."""
    import tempfile
    from .ngspice import cores
    from .signoff import load_summary
    n = cores()
    rows = []
    load0 = os.getloadavg()[0]
    with tempfile.TemporaryDirectory(prefix="zapshift_bench_") as tmp:
        for label, jobs, per in (("serial", 1, 1), ("parallel", 4, None)):
            t0 = time.monotonic()
            search(kit, topology, trials, storage=f"sqlite:///{tmp}/{label}.db", jobs=jobs, quiet=True,
                   ngspice_jobs=per, work=Path(tmp) / label)
            dt = time.monotonic() - t0
            rows.append((label, jobs, per or max(1, n // jobs), dt, trials / dt * 60))
    L = ["# Optimiser benchmark", "",
         f"Written by `python -m zapshift optimise --benchmark --kit {kit.name} --topology {topology}`: "
         f"{trials} trials of a fresh study (same seed; staged evaluation on the extracted block), "
         f"machine with {n} usable cores; {datetime.date.today().isoformat()}, load average "
         f"{load0:.1f} at the start and {os.getloadavg()[0]:.1f} at the end (other jobs on the machine "
         "slow both modes; the parallel one more).", "",
         "| mode | candidates at once | ngspice per candidate | wall time (s) | trials per minute |",
         "|---|---|---|---|---|"]
    for label, jobs, per, dt, tpm in rows:
        L.append(f"| {label} | {jobs} | {per} | {dt:.0f} | {tpm:.1f} |")
    L += ["", f"Speed-up: **{rows[0][3] / rows[1][3]:.2f}x**.", "",
          "## Time to the committed optimum (the study that produced each committed record)", "",
          "From the study under build/ when it is there (wall minutes from its first trial), else from "
          "the committed reports/<kit>/<topology>/trials.csv (candidate evaluation seconds summed up to "
          "and including the committed trial: compute, not wall time). Trial 0 is the warm start (the "
          "record the study started from), so a committed trial 0 means the search found nothing smaller "
          "that signed off.", "",
          "| kit | topology | committed trial | trials in study | minutes to it | block um^2 |", "|---|---|---|---|---|---|"]
    st = settings()
    for k in KITS_ALL():
        kk = load_kit(k)
        for t in TOPOLOGIES:
            rec = load_record(kk, t)
            m = re.search(r"trial (\d+) of study (\S+)", rec.get("source", ""))
            s = load_summary(kk, t, rec)
            if not m:
                L.append(f"| {k} | {t} | not optimised | | | |")
                continue
            try:
                study, _ = open_study(kk, t, None, st["seed"], st)
                mins = time_to_optimum(study, int(m.group(1)))
                n_tr = len(study.trials)
            except ZapError:
                mins, n_tr = None, None
            how = "wall"
            if mins is None:
                mins, n_csv = csv_time_to(k, t, int(m.group(1)))
                n_tr, how = n_csv or n_tr, "summed"
            area = f"{s['areas']['block']:.1f}" if s else "n/a"
            L.append(f"| {k} | {t} | {m.group(1)} | {n_tr if n_tr else 'no study, no trials.csv'} | "
                     f"{'n/a' if mins is None else f'{mins:.1f} ({how})'} | {area} |")
    return "\n".join(L) + "\n"


def KITS_ALL():
    from . import KITS
    return KITS


def optimise_block(kit: Kit, t: str, trials: int, storage: str | None = None, jobs: int = 1,
                   seed: int | None = None, quiet: bool = False):
    """Search (or resume), then sign off the feasible points best first; the first that signs off
    becomes the committed record, with its reports. Returns its SignOff, or None."""
    st = settings()
    spec = load_spec()
    t0 = time.monotonic()
    study = search(kit, t, trials, storage=storage, jobs=jobs, seed=seed, quiet=quiet, spec=spec)
    from . import reports_dir
    write_trials_csv(study, spec, reports_dir() / kit.name / t / "trials.csv")
    cands = feasible(study)
    print(f"{kit.name}/{t}: {len(study.trials)} trials, {len(cands)} feasible, {(time.monotonic() - t0) / 60:.1f} min")
    for tr in cands[: int(st["verify_candidates"])]:
        rec = validate_record(kit, tr.user_attrs["record"], Path(f"trial {tr.number}"))
        so = verify(kit, rec, quiet=quiet)
        print(f"  trial {tr.number}: {tr.value:.1f} um^2 -> full corners + MC on the extracted block "
              f"{'PASS' if so.pex.ok else 'FAIL'}, DRC {'clean' if all(c.clean for c in so.drc) else 'FAIL'}, "
              f"LVS {'match' if so.lvs.clean else 'FAIL'}{_failing(so)}")
        if not so.ok:
            continue
        rec["source"] = (f"optimiser: trial {tr.number} of study {study.study_name} ({len(study.trials)} "
                         "trials), signed off at the full corner set with 40-run Monte Carlo after "
                         "extraction, DRC and LVS clean")
        write_record(kit, rec, note=f"Sized by python -m zapshift optimise; see reports/{kit.name}/{t}/trials.csv")
        from .signoff import write as write_signoff
        so.rec = load_record(kit, t)          # the record as written (with its source)
        write_signoff(kit, so)
        print(f"{kit.name}/{t}: wrote netlists/{kit.name}/{t}.yaml ({tr.value:.1f} um^2)")
        return so
    # the margins are the search's safety, not the table: when no feasible point signs off, the
    # nearest misses whose measured figures hold every limit itself are signed off too (best first)
    tried = {tr.number for tr in cands[: int(st["verify_candidates"])]}
    near = [tr for tr in nearest(study) if tr.number not in tried and within_limits(tr, spec)]
    for tr in near[: int(st["verify_candidates"])]:
        rec = validate_record(kit, tr.user_attrs["record"], Path(f"trial {tr.number}"))
        so = verify(kit, rec, quiet=quiet)
        print(f"  trial {tr.number} (inside the limits, not the margins): {tr.value:.1f} um^2 -> full corners + MC "
              f"{'PASS' if so.pex.ok else 'FAIL'}, DRC {'clean' if all(c.clean for c in so.drc) else 'FAIL'}, "
              f"LVS {'match' if so.lvs.clean else 'FAIL'}{_failing(so)}")
        if not so.ok:
            continue
        short = ", ".join(k.split(":", 1)[1] for k, v in tr.system_attrs.items() if k.startswith("constraints:") and v > 0)
        rec["source"] = (f"optimiser: trial {tr.number} of study {study.study_name} ({len(study.trials)} trials), "
                         f"no point held the search margins; this one holds every limit but the margin on "
                         f"{short}, and signed off at the full corner set with 40-run Monte Carlo after "
                         "extraction, DRC and LVS clean")
        write_record(kit, rec, note=f"Sized by python -m zapshift optimise; see reports/{kit.name}/{t}/trials.csv")
        from .signoff import write as write_signoff
        so.rec = load_record(kit, t)
        write_signoff(kit, so)
        print(f"{kit.name}/{t}: wrote netlists/{kit.name}/{t}.yaml ({tr.value:.1f} um^2, inside the limits, not the margins)")
        return so
    print(f"{kit.name}/{t}: no feasible point signed off; the record is left as it was")
    return None


def _failing(so) -> str:
    """'; fails duty 5.3 at ss_125C_L0.9_H0.9, ...' for the rows a sign-off's extracted view failed."""
    out = []
    for rr in so.pex.ext.rows:
        if not rr.ok:
            where, v = rr.worst()
            txt = f"{rr.row.id} {v:.3g} at {where}" if isinstance(v, (int, float)) else f"{rr.row.id} (not measured)"
            if rr.mc is not None and (rr.mc.get("yield") or 0.0) < 1.0:
                txt += f" (MC yield {100 * (rr.mc.get('yield') or 0.0):.0f} %, worst {rr.mc.get('worst')})"
            out.append(txt)
    return ("; fails " + ", ".join(out)) if out else ""


def within_limits(trial, spec: Spec) -> bool:
    """Every figure the trial measured holds its row's limit itself (margin 0), with every row measured."""
    figs = trial.user_attrs.get("figures") or {}
    if trial.user_attrs.get("stage") != 2 or trial.user_attrs.get("error"):
        return False
    for rid in row_ids(spec):
        v = figs.get(rid)
        if v is None or violation(spec.row(rid), v, 0.0) > 0:
            return False
    return True


def cli(args) -> int:
    if getattr(args, "benchmark", False):
        from . import reports_dir
        text = benchmark(load_kit(args.kits[0]), args.topologies[0], trials=args.trials or 12)
        print(text)
        (reports_dir() / "optimise_bench.md").write_text(text)
        return 0
    trials = args.trials or int(settings()["trials"])
    bad = 0
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            so = optimise_block(kit, t, trials, storage=args.storage, jobs=args.jobs or 1, seed=args.seed,
                                quiet=args.quiet)
            bad += so is None
    return 1 if bad else 0
