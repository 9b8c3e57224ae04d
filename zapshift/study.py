"""The whole study in one command (`make study`), in flow order, for both kits and every topology:

    hand analysis -> stackup check -> sizing (optimiser on the extracted block at the CI corners)
    -> sign-off of the chosen sizes (layout, DRC, LVS, extraction, every row at the full corner set,
    40-run Monte Carlo) -> ranking, fronts, reports/summary.json -> views and datasheet of each
    kit's winner

Resumable: every step hashes its inputs and is skipped when they did not change (the optimiser's
study is stored under build/ and resumed; a block whose signoff.json matches its record and the
flow's inputs is not signed off again; the hand analysis keeps build/<kit>/_kit/hand.json).

Only the whole study (both kits, all three topologies) writes reports/ranking.md, the fronts and
reports/summary.json; a narrowed run (`make study KIT=sg13g2 TOPOLOGY=wilson`) writes its ranking
under build/study/ and says so. A block that fails a step is reported with the step's message and
the study goes on; it exits non-zero when a kit has no signed-off block.
"""
from __future__ import annotations

import hashlib
import json
import time
from dataclasses import dataclass, field

from . import KITS, ROOT, TOPOLOGIES, ZapError, build_dir
from .kit import load_kit


@dataclass
class Step:
    name: str
    what: str
    seconds: float = 0.0
    result: str = ""
    skipped: bool = False


@dataclass
class Log:
    steps: list = field(default_factory=list)
    t0: float = field(default_factory=time.monotonic)

    def run(self, n: int, total: int, name: str, what: str, fn):
        print(f"\n[{n}/{total}] {what}   (study {(time.monotonic() - self.t0) / 60:.1f} min)", flush=True)
        s = run_step(name, what, fn)
        self.steps.append(s)
        print(f"  -> {s.result} ({'skipped: inputs unchanged, ' if s.skipped else ''}{s.seconds:.0f} s)", flush=True)
        return s

    def add(self, n: int, total: int, s: Step) -> None:
        """A step run elsewhere (a thread, by run_step): printed and logged as `run` does."""
        self.steps.append(s)
        print(f"\n[{n}/{total}] {s.what}\n  -> {s.result} ({s.seconds:.0f} s)", flush=True)

    def table(self) -> str:
        w = max(len(s.what) for s in self.steps)
        lines = [f"{'step':{w}s}  {'time':>7s}  result", "-" * (w + 40)]
        for s in self.steps:
            lines.append(f"{s.what:{w}s}  {s.seconds / 60:6.1f}m  {s.result}{' (reused)' if s.skipped else ''}")
        lines.append(f"{'total':{w}s}  {(time.monotonic() - self.t0) / 60:6.1f}m")
        return "\n".join(lines)


def run_step(name: str, what: str, fn) -> Step:
    """One step's function, timed; its ZapError becomes the step's 'FAILED: ...' result."""
    s = Step(name, what)
    t = time.monotonic()
    try:
        s.result, s.skipped = fn()
    except ZapError as e:
        s.result = f"FAILED: {str(e).splitlines()[0]}"
    s.seconds = time.monotonic() - t
    return s


def _rel(p) -> str:
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def _hash_files(paths) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(str(p.relative_to(ROOT)).encode())
        h.update(p.read_bytes())
    return h.hexdigest()[:16]


def hand_step(k: str, quiet: bool):
    from . import hand
    kit = load_kit(k)
    key = _hash_files([ROOT / "spec" / "spec.yaml", *kit.sources, ROOT / "zapshift" / "hand.py",
                       *sorted((ROOT / "templates" / "hand").glob("*.j2"))])
    mark = build_dir(k) / "hand.inputs"
    if mark.exists() and mark.read_text() == key and (build_dir(k) / "hand.json").exists():
        return "hand analysis unchanged", True
    hand.main(k, quiet=quiet)
    mark.write_text(key)
    return "hand analysis done, reports/milestone1.md", False


def stackup_step(k: str):
    from . import stackup
    kit = load_kit(k)
    xml = stackup.write_stackup(kit)
    rows = stackup.check(kit, xml)
    stackup.print_table(kit, stackup.stackup_path(kit), rows)
    bad = [r.metal for r in rows if not r.ok]
    if bad:
        raise ZapError(f"stackup {k}: Rs disagrees with Magic by more than the tolerance on {', '.join(bad)}")
    return "Rs agrees with Magic: " + ", ".join(f"{r.metal} {r.diff:+.1f} %" for r in rows), False


SIGNOFFS: dict = {}      # (kit, topology) -> SignOff run in this process (the views reuse its extraction)


def size_and_signoff(k: str, t: str, trials: int, jobs: int, quiet: bool, storage: str | None):
    """The optimiser's study (resumed), then the best feasible point that signs off; when the
    committed record already carries a fresh sign-off and the study holds its trials, nothing runs."""
    from . import optimise, signoff
    from .netlist import load_record
    kit = load_kit(k)
    st = optimise.settings()
    study, _ = optimise.open_study(kit, t, storage, st["seed"], st)
    done = sum(1 for x in study.get_trials(deepcopy=False) if x.state.name == "COMPLETE")
    fresh = signoff.load_summary(kit, t, load_record(kit, t))
    if fresh and done >= trials:          # the study is complete and the record's sign-off is fresh
        return (f"{'signed off' if fresh['signed_off'] else 'NOT signed off'} {fresh['areas']['block']:.1f} um^2 "
                f"(study of {done} trials)"), True
    so = optimise.optimise_block(kit, t, trials, storage=storage, jobs=jobs, quiet=quiet)
    if so is None:
        # no optimised point signed off: sign off the committed record as it is, so the ranking says why
        so = signoff.run(kit, load_record(kit, t), quiet=quiet)
        signoff.write(kit, so)
    SIGNOFFS[k, t] = so
    s = signoff.load_summary(kit, t, load_record(kit, t)) or {}
    ok = s.get("signed_off")
    return (f"{'SIGNED OFF' if ok else 'NOT signed off'}: block {so.built.areas['block']:.1f} um^2"
            + ("" if ok else f" ({', '.join(x for x, v in so.verdicts().items() if not v)} fail)")), False


@dataclass
class _Args:
    kit: str
    kits: list
    topologies: list
    trials: int
    storage: str | None
    jobs: int
    seed: int | None
    quiet: bool
    corners: str | None = None
    mc: int | None = None
    topology: str | None = None


def views_step(k: str, winner: str | None, quiet: bool, jobs: int = 3):
    """Views and datasheet of the kit's winner, from its sign-off's extraction when this run made
    it (else the views step extracts and characterises it again at the CI corners)."""
    from . import views
    from .datasheet import datasheet
    from .netlist import load_record
    if winner is None:
        raise ZapError(f"{k}: no signed-off block, no views")
    kit = load_kit(k)
    so = SIGNOFFS.get((k, winner))
    if so is None:
        views.cli(_Args(kit=k, kits=[k], topologies=[winner], trials=0, storage=None, jobs=jobs, seed=None,
                        quiet=quiet, topology=winner))
    else:
        rec = load_record(kit, winner)
        v = views.make_views(kit, winner, so.built, so.pex.c_only.text, rec=rec,
                             workdir=build_dir(k, winner) / "views", jobs=jobs, quiet=quiet)
        datasheet(kit, winner, so.pex, v)
    return f"views/{k}/ and datasheet/{k}.md for {winner}", False


def _monitor(blocks: list, trials: int, stop, t0: float, every: float = 60.0):
    """The progress display of the parallel sizing: every `every` s one line per block with its
    study's finished trials, feasible count and best feasible area so far (read from the storage)."""
    from . import optimise
    st = optimise.settings()
    while not stop.wait(every):
        parts = []
        for k, t in blocks:
            try:
                study, _ = optimise.open_study(load_kit(k), t, None, st["seed"], st)
                done = [x for x in study.get_trials(deepcopy=False) if x.state.name == "COMPLETE"]
                feas = [x.value for x in done if x.user_attrs.get("feasible")]
                parts.append(f"{k}/{t} {len(done)}/{trials}" + (f" best {min(feas):.0f}" if feas else "")
                             + f" ({len(feas)} feasible)")
            except Exception:                    # the monitor never stops the study
                parts.append(f"{k}/{t} ?")
        print(f"  [sizing {(time.monotonic() - t0) / 60:.1f} min] " + " | ".join(parts), flush=True)


def cli(args) -> int:
    import os
    import threading
    from concurrent.futures import ThreadPoolExecutor
    from . import optimise, rank
    st = optimise.settings()
    trials = args.trials or int(st["trials"])
    cores = os.cpu_count() or 1
    blocks = [(k, t) for k in args.kits for t in args.topologies]
    # every block is sized at once (each its own Optuna study and build folder, up to one per core),
    # each evaluating `jobs` candidates at a time (a whole batch: 4) with cores/jobs ngspice each: a
    # candidate's layout and extraction are serial and most candidates stop after the first stage's
    # few decks, so one block alone keeps about 3 of 8 cores busy (measured, sky130/wilson); with
    # six blocks the cores stay full, and no block waits for another's turn (with four at a time the
    # last two started after the first four's 30 min)
    par = max(1, min(len(blocks), cores))
    jobs = args.jobs or max(1, min(int(st["batch"]), cores // 2))
    whole = set(args.kits) == set(KITS) and set(args.topologies) == set(TOPOLOGIES)
    total = len(args.kits) * 3 + 2
    log = Log()
    n = 0
    for k in args.kits:
        n += 1
        log.run(n, total, "hand", f"{k}: hand analysis", lambda: hand_step(k, args.quiet))
        n += 1
        log.run(n, total, "stackup", f"{k}: stackup XML, Rs against Magic", lambda: stackup_step(k))
    n += 1
    print(f"\n[{n}/{total}] sizing and sign-off of {len(blocks)} blocks, {par} at a time, {jobs} candidates "
          f"each ({trials} trials per block)   (study {(time.monotonic() - log.t0) / 60:.1f} min)", flush=True)
    quiet_blocks = args.quiet or par > 1       # one progress bar at a time: the monitor speaks for all
    stop = threading.Event()
    mon = threading.Thread(target=_monitor, args=(blocks, trials, stop, log.t0), daemon=True)
    if not args.quiet:
        mon.start()

    def one(kt):
        k, t = kt
        s = Step("size", f"{k}/{t}: optimise ({trials} trials), sign off")
        t1 = time.monotonic()
        try:
            s.result, s.skipped = size_and_signoff(k, t, trials, jobs, quiet_blocks, args.storage)
        except ZapError as e:
            s.result = f"FAILED: {str(e).splitlines()[0]}"
        s.seconds = time.monotonic() - t1
        print(f"  {s.what} -> {s.result} ({'skipped: inputs unchanged, ' if s.skipped else ''}"
              f"{s.seconds / 60:.1f} min)", flush=True)
        return s
    try:
        with ThreadPoolExecutor(max_workers=par) as pool:
            log.steps += list(pool.map(one, blocks))
    finally:
        stop.set()
    n += 1
    got = rank.blocks(args.kits, args.topologies)

    def _rank():
        out = rank.write(got, whole=whole)
        return "wrote " + ", ".join(_rel(p) for p in out[:2]) + (
            "" if whole else " (narrowed run: under build/, the committed whole-study reports untouched)"), False
    log.run(n, total, "rank", "ranking, fronts, summary.json", _rank)
    win = rank.winners(got, args.kits)
    if whole or len(args.topologies) == len(TOPOLOGIES):
        # the kits' views side by side (the characterisation decks share the cores); logged in kit order
        vk = list(args.kits)
        with ThreadPoolExecutor(max_workers=len(vk)) as pool:
            futs = [pool.submit(run_step, "views", f"{k}: views and datasheet of the winner ({win.get(k)})",
                                lambda k=k: views_step(k, win.get(k), True, jobs=max(1, cores // len(vk))))
                    for k in vk]
            for f in futs:
                n += 1
                log.add(n, total, f.result())
    print("\n" + rank.ranking(got, args.kits))
    print("\nStudy summary\n" + log.table())
    (build_dir("study") / "steps.json").write_text(json.dumps([s.__dict__ for s in log.steps], indent=1))
    failed = [s for s in log.steps if s.result.startswith("FAILED")]
    return 1 if failed or not all(win.values()) else 0
