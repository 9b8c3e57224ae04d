"""Benches over corners and Monte Carlo, held against spec/spec.yaml.

Each spec row names a bench (templates/benches/<bench>.cir.j2), a measure and a corner set; the
runner renders one deck per (bench, corner, Monte Carlo chunk), runs them in parallel through
spicelib, reduces every run to the rows' figures and prints row, corner, measured, limit, brief,
margin, PASS/FAIL. A deck that fails counts as a failure of every row it serves.

Each run has its own folder, build/<kit>/<topology>/sim/<run-id>/ (or the outdir given, which it
locks): two runs of one block at once never share a file. The latest KEEP_RUNS folders are kept.
"""
import fcntl
import io
import itertools
import json
import math
import os
import re
import shutil
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ZapError, build_dir, plotting, reports_dir
from .kit import Kit, load_kit
from .netlist import BLOCK_PINS, TEMPLATES, load_record, render, render_block
from .ngspice import prepare_dir, run
from .report import replace_together, stamp, write_report
from .spec import Corner, Row, Spec, load_spec

MC_CHUNK = 10             # Monte Carlo samples per ngspice process (the split never depends on core count)
MC_SEED = 1000            # base seed; chunk k uses MC_SEED + k
PERIOD = 20e-9            # 50 MHz
I_SUSTAINED = 100e-9      # start-up bench: more than this after settling counts as a stuck (latch-up-like) state

# Bench forms: 'short' (CI) and 'full' (make study / --corners full)
# tstep: the transient's largest time step. 20 ps resolves the 100 ps input edges and the ns output
# edges: against 5 ps, delay and edge figures of an extracted block moved < 0.1 % at 3.5x the speed.
FORMS = {
    "short": {"periods": 3, "ramps": [100e-9], "toggled": False, "tstep": "20p"},
    "full": {"periods": 8, "ramps": [100e-9, 10e-6], "toggled": True, "tstep": "10p"},
}
PER_CYCLE = ["tpd_lh", "tpd_hl", "tr", "tf", "thi_in", "thi_out"]   # transient, measured on cycles 2..
KEEP_RUNS = 5             # run folders kept per block (older ones are removed when a new run starts)
RUN_ID = re.compile(r"^\d{8}-\d{6}-\d+-\d+$")
_run_count = itertools.count(1)
_run_lock = threading.Lock()


# ---------------------------------------------------------------- the block's pins and polarity
# Bench node of every block pin (the benches name their nets this way; VSS is ground)
BENCH_NODE = {"IN": "in", "EN": "en", "OUT": "out", "VDDL": "vddl", "VDDH": "vddh", "VSS": "0"}
# Benches that drive the EN pin themselves: only for blocks with one (spec rows 'applies_to: enable')
EN_BENCHES = {"enable", "enable_off", "static_en"}
APPLIES_TO = {"enable": "blocks with an EN pin"}


@dataclass(frozen=True)
class BlockIO:
    """What the benches need to know of a block: its pins (netlist.BLOCK_PINS, in subckt order) and
    its polarity (the record's `invert`). Every bench connects the block by these pins and takes its
    expected OUT level from `out_high`, so no bench or measure names a topology."""
    topology: str
    pins: tuple
    invert: bool = False

    @property
    def enable(self) -> bool:
        return "EN" in self.pins

    @property
    def nodes(self) -> list[str]:
        return [BENCH_NODE[p] for p in self.pins]

    def out_high(self, in_high: bool, en_high: bool = True) -> bool:
        """The expected OUT level: OUT follows IN AND EN (EN low rests the shifter in its IN = 0
        state), inverted for an `invert: true` record."""
        return (bool(in_high) and bool(en_high)) != self.invert

    def applies(self, row: Row) -> bool:
        """Whether a spec row is held on this block (a row 'applies_to: enable' only with an EN pin)."""
        to = row.extra.get("applies_to")
        return to is None or (to == "enable" and self.enable)


PLAIN = BlockIO("plain", ("IN", "OUT", "VDDL", "VDDH", "VSS"))


def block_io(topology: str, rec: dict | None = None) -> BlockIO:
    """The block's pins and polarity from netlist.BLOCK_PINS and its sizing record."""
    from .netlist import record_path
    if topology not in BLOCK_PINS:
        raise ZapError(f"unknown topology '{topology}': zapshift/netlist.py field BLOCK_PINS lists "
                       f"{', '.join(BLOCK_PINS)}")
    pins = tuple(BLOCK_PINS[topology])
    unknown = [p for p in pins if p not in BENCH_NODE]
    if unknown:
        raise ZapError(f"zapshift/netlist.py: BLOCK_PINS['{topology}'] has pin(s) {unknown} no bench knows "
                       f"(sim.BENCH_NODE: {sorted(BENCH_NODE)})")
    if rec is not None and rec.get("topology", topology) != topology:
        raise ZapError(f"{record_path(rec.get('kit', '<kit>'), topology)}: field 'topology' is "
                       f"'{rec['topology']}', expected '{topology}'")
    return BlockIO(topology, pins, bool((rec or {}).get("invert", False)))


def static_states(bench: str, bio: BlockIO) -> list[dict]:
    """The (IN, EN) states a static bench holds, in the order the full form's transient visits them
    (starting from and returning to the first): the regular row with EN held at VDDL; the enable
    row in every IN/EN state. `high`: the expected OUT level."""
    if bench == "static_en":
        pts = [(0, 1), (1, 1), (1, 0), (0, 0)]
        return [{"key": f"in{i}_en{e}", "vin": i, "ven": e, "high": bio.out_high(i, e)} for i, e in pts]
    return [{"key": k, "vin": i, "ven": 1, "high": bio.out_high(i)} for k, i in (("lo", 0), ("hi", 1))]


def required(bench: str, form: dict, ctx: dict | None = None) -> list[str]:
    """The figures a run must report; a run without them has failed."""
    ctx = ctx or {}
    if bench == "transient":
        return [f"v{s}_c{k}" for s in ("hi", "lo") for k in range(1, form["periods"] + 1)]
    if bench in ("static", "static_en"):
        keys = [s["key"] for s in ctx.get("states") or static_states(bench, PLAIN)]
        return [f"{q}_{s}" for s in keys for q in ("ih", "il", "vout")]
    if bench == "enable":
        # an EN edge that never reaches OUT leaves its delay unmeasured: the run still counts, the
        # row fails (figure None)
        return ["vout_max"]
    if bench == "enable_off":
        return ["vmax"]
    return ["vend", "iend"]


@dataclass
class Job:
    bench: str
    corner: Corner
    name: str
    ctx: dict = field(default_factory=dict)
    mc: dict | None = None                     # {'seed', 'n', 'first'}


@dataclass
class RowResult:
    row: Row
    values: dict = field(default_factory=dict)   # point -> figure (None = not measured)
    mc: dict | None = None
    info: dict = field(default_factory=dict)     # point -> figure of the row's `inform` set (not held)
    detail: str | None = None                    # what decides the worst point (stress: device and pair)

    def worst(self) -> tuple[str | None, float | None]:
        if not self.values:
            return None, None
        if any(v is None for v in self.values.values()):
            k = next(k for k, v in self.values.items() if v is None)
            return k, None
        pick = max if self.row.kind == "max" else min
        k = pick(self.values, key=self.values.get)
        return k, self.values[k]

    @property
    def ok(self) -> bool:
        if not self.row.held:                      # information at this kit point (the row's hold_at)
            return True
        _, v = self.worst()
        good = v is not None and self.row.passes(v)
        if self.mc is not None:
            good = good and self.mc["yield"] == 1.0
        return good


# ---------------------------------------------------------------- device voltage stress
# Top-level nets of the benches' DUT instance (templates/benches/common.j2 `dut`), by subckt pin
DUT_NETS = BENCH_NODE
PAIRS = {"gate": (("g", "s"), ("g", "d"), ("g", "b")), "junction": (("d", "s"), ("d", "b"), ("s", "b"))}
# a kit whose documentation rates the gate-to-drain voltage apart from the oxide (ratings
# <role>.gate_drain) holds |Vgd| to that figure instead of the gate's
PAIRS_GD = {"gate": (("g", "s"), ("g", "b")), "gate_drain": (("g", "d"),),
            "junction": (("d", "s"), ("d", "b"), ("s", "b"))}


@dataclass
class Stress:
    """The voltage-stress measure of one block netlist: node pairs the benches measure (key ->
    ngspice expression) and the checks (device, quantity, pair key, documented and allowed volts)."""
    pairs: dict
    checks: list

    def worst(self, v: dict, sfx: str = "") -> tuple[float, str]:
        """(worst stress as % of the allowed voltage, what it is) from a run's echoed values. The
        figure is given to 0.1 %: below that is the solver's tolerance (reltol 1e-3), and a device
        held at a rail that equals its allowed voltage (1.1 x nominal at the high supply corner)
        must not fail on the last microvolt."""
        best, what = -math.inf, ""
        for name, role, q, (a, b), key, doc, allowed in self.checks:
            volts = v[key + sfx]
            pct = 100 * volts / allowed
            if pct > best:
                best, what = pct, (f"{name} ({role}) |V{a}{b}| {volts:.3g} V, {q} rating {doc:g} V "
                                   f"({100 * volts / doc:.1f} % of it), allowed {allowed:.3g} V")
        return round(best, 1), what


def stress_of(kit: Kit, block_text: str) -> Stress:
    """Every transistor of the block's subckt (schematic or extracted: X lines of kit models) with
    its terminals as bench nets; each terminal pair to be held under the kit's rating (ratings)."""
    from .pex import parse_devices
    pins = None
    for ln in block_text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            pins = f[2:]
            break
    if not pins:
        raise ZapError(f"stress: no .subckt line in the block netlist of {kit.name}")
    roles = {kit.device(r)["model"]: r for r in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")}

    def net(n: str) -> str:
        if n.upper() not in {p.upper() for p in pins}:
            return f"xdut.{n}".lower()
        if n.upper() not in DUT_NETS:
            raise ZapError(f"stress: pin {n} of the block is not a net of the benches' DUT ({', '.join(DUT_NETS)})")
        return DUT_NETS[n.upper()]

    def volt(n: str) -> str:
        return "0" if n == "0" else f"v({n})"

    pairs, checks = {}, []
    for m in parse_devices(kit, block_text):
        role = roles[m.model]
        t = {"d": net(m.d), "g": net(m.g), "s": net(m.s), "b": net(m.b)}
        for q, prs in (PAIRS_GD if kit.has_rating(role, "gate_drain") else PAIRS).items():
            doc, allowed = kit.allowed(role, q)
            for a, b in prs:
                na, nb = sorted((t[a], t[b]))
                if na == nb:
                    continue
                key = next((k for k, e in pairs.items() if e[1:] == (na, nb)), None)
                if key is None:
                    key = f"vs{len(pairs)}"
                    pairs[key] = (f"vecmax(abs({volt(na)} - {volt(nb)}))", na, nb)
                checks.append((m.name, role, q, (a, b), key, doc, allowed))
    if not checks:
        raise ZapError(f"stress: no kit transistor found in the block netlist of {kit.name}")
    return Stress({k: e[0] for k, e in pairs.items()}, checks)


# ---------------------------------------------------------------- figures from runs
def figure(row: Row, bench: str, v: dict, vddh: float, sfx: str = "") -> float | None:
    """One row's figure from one run's echoed values (sfx selects a Monte Carlo sample)."""
    g = lambda k: v.get(k + sfx)  # noqa: E731
    m = row.measure
    try:
        if m == "stress" and bench in ("transient", "startup"):
            return v["_stress"].worst(v, sfx)[0]
        if bench == "transient":
            cycles = range(2, v["_periods"] + 1)
            c = lambda f: [g(f"{f}_c{k}") for k in cycles]  # noqa: E731
            if m == "tpd":
                return max(c("tpd_lh") + c("tpd_hl")) * 1e9
            if m == "trf":
                return max(c("tr") + c("tf")) * 1e9
            if m == "duty":
                return max(abs(o - i) for o, i in zip(c("thi_out"), c("thi_in"))) / PERIOD * 100
            if m == "energy":
                return g("energy") * 1e12
            if m == "swing":
                every = range(1, v["_periods"] + 1)
                return 100 * min([g(f"vhi_c{k}") / vddh for k in every] + [1 - g(f"vlo_c{k}") / vddh for k in every])
        if bench in ("static", "static_en"):
            states = (v.get("_ctx") or {}).get("states") or static_states(bench, v.get("_io") or PLAIN)

            def wrong(vout, high):                       # OUT not at the state's expected level
                return vout < 0.9 * vddh if high else vout > 0.1 * vddh
            if any(wrong(g(f"vout_{s['key']}"), s["high"]) for s in states):
                return math.inf                          # wrong state: not a valid static point
            i = max(abs(g(f"ih_{s['key']}")) + abs(g(f"il_{s['key']}")) for s in states)
            if f"it_{states[0]['key']}" in v:            # full form: the toggled states too
                if any(wrong(g(f"vt_{s['key']}"), s["high"]) for s in states):
                    return math.inf
                i = max(i, *(abs(g(f"it_{s['key']}")) for s in states))
            return i * 1e9
        if bench == "enable":
            if m == "ten":
                cycles = range(2, v["_periods"] + 1)
                return max(g(f"ten_{e}_c{k}") for e in ("on", "off") for k in cycles) * 1e9
        if bench == "enable_off":
            if m == "hold":
                return 100 * g("vmax") / vddh
        if bench == "startup":
            bio = v.get("_io") or PLAIN
            target = vddh if bio.out_high(v["_state"] == "hi") else 0.0
            if abs(g("vend") - target) > 0.1 * vddh or abs(g("iend")) > I_SUSTAINED:
                return math.inf
            t = g("tlast")
            return 0.0 if t is None else max(0.0, t - g("t_rails")) * 1e6
    except (TypeError, KeyError):                        # a measure the run could not make
        return None
    raise ZapError(f"spec/spec.yaml: row '{row.id}' asks bench '{bench}' for unknown measure '{m}'")


# ---------------------------------------------------------------- planning
def plan(spec: Spec, ci: bool, mc_runs: int, rows: list[str] | None = None,
         keep=None, bio: BlockIO | None = None) -> tuple[list[Job], dict]:
    """Jobs to run, and for each row the (job name, sample suffix, use) that feed it; use is 'held'
    (a corner the row must hold at), 'info' (its `inform` set, reported only) or 'mc'. bio: the
    block's pins and polarity (default: a plain block); rows 'applies_to: enable' are planned only
    for a block with an EN pin (asked by name of a block without one: a ZapError)."""
    bio = bio or PLAIN
    jobs: dict[str, Job] = {}
    feeds: dict[str, list] = {}
    check_rows(spec, bio, rows)

    def add(bench, corner, extra="", ctx=None, mc=None) -> str:
        name = f"{bench}_{corner.name}{extra}".replace(".", "p").replace("-", "m")
        jobs.setdefault(name, Job(bench, corner, name, ctx or {}, mc))
        return name

    def at(r, c, use, bench):
        if bench in ("startup", "enable_off"):
            # supply sequencing: both orders, each input state, the form's ramps (enable_off: EN
            # held low, IN also toggling at 50 MHz)
            states = ("lo", "hi") + (("tog",) if bench == "enable_off" else ())
            for ramp in FORMS["short" if ci else "full"]["ramps"]:
                for first in ("vddl", "vddh"):
                    for state in states:
                        n = add(bench, c, f"_{first}_first_{state}_{ramp * 1e9:g}ns",
                                {"first": first, "state": state, "ramp": ramp})
                        feeds[r.id].append((n, "", use))
        elif bench in ("static", "static_en"):
            feeds[r.id].append((add(bench, c, ctx={"states": static_states(bench, bio)}), "", use))
        else:
            feeds[r.id].append((add(bench, c), "", use))

    for r in spec.rows:
        if not r.bench or (rows and r.id not in rows) or not bio.applies(r):
            continue
        feeds[r.id] = []
        for bench, cond in r.benches:             # the row's bench, then any 'also' (bench, corner set)
            held = [c for c in spec.corners(cond, ci=ci) if keep is None or keep(r, c)]
            for c in held:
                at(r, c, "held", bench)
            if r.extra.get("inform") and keep is None and bench == r.bench:
                names = {c.name for c in held}
                for c in spec.corners(r.extra["inform"], ci=ci):
                    if c.name not in names:
                        at(r, c, "info", bench)
        if r.mc and mc_runs:
            c = spec.mc_corner(r)
            for k in range(math.ceil(mc_runs / MC_CHUNK)):
                n_k = min(MC_CHUNK, mc_runs - k * MC_CHUNK)
                name = add(r.bench, c, f"_mc{k}", mc={"seed": MC_SEED + k, "n": n_k, "first": k * MC_CHUNK})
                feeds[r.id] += [(name, f"#{i}", "mc") for i in range(n_k)]
    return list(jobs.values()), feeds


def check_rows(spec: Spec, bio: BlockIO, rows: list[str] | None = None) -> None:
    """Rows and the block agree: a row on a bench that drives EN must say 'applies_to: enable', a
    row's applies_to must be known, and a row asked of this block by name must apply to it."""
    for r in spec.rows:
        to = r.extra.get("applies_to")
        if to is not None and to not in APPLIES_TO:
            raise ZapError(f"{spec.path}: field 'rows[{r.id}].applies_to' is '{to}', expected one of "
                           f"{sorted(APPLIES_TO)}")
        if r.bench in EN_BENCHES and to != "enable":
            raise ZapError(f"{spec.path}: field 'rows[{r.id}].applies_to' must be 'enable': bench "
                           f"'{r.bench}' drives the EN pin, which only enable blocks have")
    for rid in rows or ():
        r = spec.row(rid)
        if r.bench and not bio.applies(r):
            raise ZapError(f"{spec.path}: field 'rows[{rid}].applies_to' is '{r.extra['applies_to']}' "
                           f"({APPLIES_TO[r.extra['applies_to']]}); block {bio.topology} has pins "
                           f"{' '.join(bio.pins)} (zapshift/netlist.py BLOCK_PINS), no EN")


# ---------------------------------------------------------------- running
@dataclass
class SimResult:
    kit: str
    topology: str
    rows: list[RowResult]
    failures: list[dict]
    seconds: float
    runs: int
    view: str = "schematic"
    outdir: Path | None = None                     # the run's own folder
    waves: Path | None = None                      # its waveform file (typical transient), if written

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.rows) and not self.failures


def simulate(kit: Kit, topology: str, rec: dict | None = None, ci: bool = True, mc_runs: int = 40,
             rows: list[str] | None = None, jobs: int | None = None, outdir: Path | None = None,
             quiet: bool = False, spec: Spec | None = None, waves: bool = True,
             view: str = "schematic", block_text: str | None = None, keep=None) -> SimResult:
    """Benches of one block over the spec's corners. view 'schematic' renders the block from its
    record; view 'extracted' takes the extracted subckt (block_text, from `zapshift pex`): the same
    benches and templates, only the block swapped. keep(row, corner) -> bool narrows the corners
    a row is held at (the optimiser's staged evaluation)."""
    spec = spec or load_spec()
    block_io(topology)                          # an unknown topology stops here, before any file is read
    rec = rec or load_record(kit, topology)
    block_io(topology, rec)                     # ... and a record of another topology
    with run_folder(kit.name, topology, outdir) as d:
        return _simulate(kit, topology, rec, ci, mc_runs, rows, jobs, d, quiet, spec, waves, view, block_text,
                         keep)


# ---------------------------------------------------------------- run folders
def _lock(d: Path):
    """An exclusive lock on d/.lock, or None when another run holds it."""
    fd = os.open(d / ".lock", os.O_CREAT | os.O_RDWR, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


def _unlock(fd) -> None:
    fcntl.flock(fd, fcntl.LOCK_UN)
    os.close(fd)


def prune_runs(base: Path, keep: int = KEEP_RUNS) -> list[Path]:
    """Remove run folders of base beyond the newest `keep`, never one a run still holds."""
    runs = sorted((p for p in base.iterdir() if p.is_dir() and RUN_ID.match(p.name)),
                  key=lambda p: (p.name[:15], p.stat().st_mtime), reverse=True)
    gone = []
    for p in runs[keep:]:
        fd = _lock(p) if (p / ".lock").exists() else None
        if (p / ".lock").exists() and fd is None:
            continue                                   # in use
        shutil.rmtree(p, ignore_errors=True)
        if fd is not None:
            os.close(fd)
        gone.append(p)
    return gone


def new_run_dir(kit_name: str, topology: str) -> Path:
    base = build_dir(kit_name, topology) / "sim"
    base.mkdir(parents=True, exist_ok=True)
    with _run_lock:
        n = next(_run_count)
    d = base / f"{time.strftime('%Y%m%d-%H%M%S')}-{os.getpid()}-{n}"
    d.mkdir()
    return d


@contextmanager
def run_folder(kit_name: str, topology: str, outdir: Path | None = None):
    """The run's folder, locked while the run uses it: a new one under build/<kit>/<topology>/sim/
    (older ones beyond KEEP_RUNS removed), or `outdir` (a ZapError if another run holds it)."""
    if outdir is None:
        d = new_run_dir(kit_name, topology)
    else:
        d = Path(outdir)
        d.mkdir(parents=True, exist_ok=True)
    fd = _lock(d)
    if fd is None:
        raise ZapError(f"sim {kit_name}/{topology}: folder {d} is in use by another run")
    try:
        if outdir is None:
            prune_runs(d.parent)
        yield d
    finally:
        _unlock(fd)


def _simulate(kit, topology, rec, ci, mc_runs, rows, jobs, outdir, quiet, spec, waves, view, block_text,
              keep=None) -> SimResult:
    spec = spec.at(kit.name)                    # the limits in force at this kit point (limit_at)
    d = prepare_dir(kit, outdir)
    for old in d.glob("*_waves.txt"):           # clean slate: nothing of an earlier run is plotted
        old.unlink()
    block = d / "block.spice"
    if view == "schematic":
        render_block(kit, rec, block)
    elif view == "extracted":
        if not block_text:
            raise ZapError(f"sim {kit.name}/{topology}: the extracted view needs the extracted netlist "
                           "(run `python -m zapshift pex` first)")
        block.write_text(block_text)
    else:
        raise ZapError(f"sim: unknown view '{view}' (schematic or extracted)")
    bio = block_io(topology, rec)
    todo, feeds = plan(spec, ci, mc_runs, rows, keep, bio)
    measured = {spec.row(rid).measure for rid in feeds}
    stress = stress_of(kit, block.read_text()) if "stress" in measured else None
    form = FORMS["short" if ci else "full"]
    cload = f"{spec.row('load').limit:g}p"
    decks = []
    wave_deck = f"transient_{spec.corners('typical')[0].name}".replace(".", "p")
    for j in todo:
        if j.bench in EN_BENCHES and not bio.enable:         # plan() never asks this; a guard for callers
            raise ZapError(f"{TEMPLATES / 'benches' / (j.bench + '.cir.j2')}: bench '{j.bench}' drives EN; block "
                           f"{topology} has no EN pin (zapshift/netlist.py BLOCK_PINS)")
        vddl, vddh = kit.vddl * j.corner.vddl_f, kit.vddh * j.corner.vddh_f
        deck = d / f"{j.name}.cir"
        render(kit, f"benches/{j.bench}.cir.j2", deck, topology=topology, block=block, cload=cload,
               corner=j.corner, vddl=vddl, vddh=vddh, mc=j.mc, name=j.name, per_cycle=PER_CYCLE,
               form="short" if ci else "full", periods=form["periods"], toggled=form["toggled"], tstep=form["tstep"],
               waves=waves and j.name == wave_deck, io=bio, stress=stress.pairs if stress else {},
               **j.ctx)
        decks.append(deck)
    t0 = time.monotonic()
    results = run(kit, decks, jobs=jobs, label=f"sim {kit.name}/{topology}", quiet=quiet)
    secs = time.monotonic() - t0
    by_name = {}
    failures = []
    for j, r in zip(todo, results):
        need = required(j.bench, form, j.ctx)
        if j.mc:
            need = [f"{k}#{i}" for i in range(j.mc["n"]) for k in need]
        missing = [k for k in need if k not in r.values]
        if not r.ok or missing:
            failures.append({"deck": str(r.deck), "log": str(r.log),
                             "error": r.error or f"figures not measured: {', '.join(missing[:4])}"})
        by_name[j.name] = (j, {**r.values, "_state": j.ctx.get("state"), "_periods": form["periods"], "_io": bio,
                               "_ctx": j.ctx, "_stress": stress} if (r.ok and not missing) else None)
    out = []
    for rid, fl in feeds.items():
        row = spec.row(rid)
        rr = RowResult(row)
        mc_vals = []
        for name, sfx, use in fl:
            j, vals = by_name[name]
            vddh = kit.vddh * j.corner.vddh_f
            val = None if vals is None else figure(row, j.bench, vals, vddh, sfx)
            if use == "mc":
                mc_vals.append(val)
            else:
                label = j.corner.name + (f" {j.ctx['first']} first, IN {j.ctx['state']}, "
                                         f"{j.ctx['ramp'] * 1e9:g} ns ramp" if "first" in j.ctx else "")
                (rr.values if use == "held" else rr.info)[label] = val
        if mc_vals:
            rr.mc = mc_stats(row, mc_vals, spec.mc_corner(row))
        if row.measure == "stress":
            rr.detail = _stress_detail(rr, fl, by_name)
        out.append(rr)
    wf = d / f"{wave_deck}_waves.txt"
    return SimResult(kit.name, topology, out, failures, secs, len(decks), view, d, wf if wf.is_file() else None)


def _stress_detail(rr: RowResult, fl: list, by_name: dict) -> str | None:
    """The device, terminal pair and rating behind a stress row's worst point."""
    where, v = rr.worst()
    if v is None:
        return None
    for name, sfx, use in fl:
        j, vals = by_name[name]
        if use == "held" and vals is not None and where.startswith(j.corner.name) and \
                math.isclose(vals["_stress"].worst(vals, sfx)[0], v):
            return vals["_stress"].worst(vals, sfx)[1]
    return None


def mc_stats(row: Row, vals: list, corner: Corner) -> dict:
    good = [v for v in vals if v is not None and math.isfinite(v)]
    n = len(vals)
    passing = sum(1 for v in vals if v is not None and row.passes(v))
    pick = max if row.kind == "max" else min
    return {"n": n, "corner": corner.name, "mean": float(np.mean(good)) if good else None,
            "sigma": float(np.std(good, ddof=1)) if len(good) > 1 else None,
            "worst": pick(good) if len(good) == n else None, "yield": passing / n if n else 0.0}


# ---------------------------------------------------------------- reporting
def _f(v, nd=3) -> str:
    if v is None:
        return "n/a"
    if isinstance(v, str):
        return v
    if isinstance(v, float) and not math.isfinite(v):
        return "stuck"
    return f"{v:.{nd}g}"


def _verdict(rr: RowResult) -> str:
    return "INFO" if not rr.row.held else ("PASS" if rr.ok else "FAIL")


def table(res: SimResult) -> str:
    hdr = f"{'row':15s} {'condition / worst point':52s} {'measured':>9s} {'limit':>8s} {'brief':>8s} {'margin':>8s}  verdict"
    lines = [f"Spec check  {res.kit} / {res.topology}   ({res.runs} ngspice runs, {res.seconds:.0f} s)", hdr,
             "-" * len(hdr)]
    for rr in res.rows:
        r = rr.row
        where, v = rr.worst()
        brief = r.brief if isinstance(r.brief, (int, float)) else "(text)"
        margin = None if v is None or not math.isfinite(v) else r.margin(v)
        lines.append(f"{r.id:15s} {r.condition + ': ' + str(where):52.52s} {_f(v):>9s} {_f(r.limit):>8s} "
                     f"{_f(brief):>8s} {_f(margin):>8s}  {_verdict(rr)}  {r.unit}")
        if not r.held:
            lines.append(f"{'':15s} information at {r.extra['point']} (held at {', '.join(r.extra['hold_at'])} only): "
                         + ("within" if v is not None and r.passes(v) else "OVER") + " the limit")
        if r.extra.get("base_limit") is not None:
            ideal = r.extra.get("ideal")
            lines.append(f"{'':15s} limit {_f(r.limit)} {r.unit} at {r.extra['point']} (brief {_f(brief)} {r.unit} at 3.3 V, "
                         f"limit elsewhere {_f(r.extra['base_limit'])}" + (f"; ideal C V^2 here {_f(ideal)} {r.unit}, "
                         f"at 3.3 V {_f(r.extra.get('base_ideal'))}" if ideal is not None else "") + ")")
            lines.append(f"{'':15s} reason: {' '.join(str(r.extra['limit_reason']).split())}")
        elif r.extra.get("ideal") is not None:
            lines.append(f"{'':15s} ideal C V^2 {_f(r.extra['ideal'])} {r.unit}")
        if rr.detail:
            lines.append(f"{'':15s} worst: {rr.detail}")
        if rr.info:
            pick = max if r.kind == "max" else min
            got = {k: v for k, v in rr.info.items() if v is not None}
            if got:
                k = pick(got, key=got.get)
                lines.append(f"{'':15s} {'info (not held), ' + r.extra['inform'] + ': ' + k:52.52s} {_f(got[k]):>9s}")
        if rr.mc:
            m = rr.mc
            lines.append(f"{'':15s} {'MC ' + str(m['n']) + ' @ ' + m['corner']:52.52s} mean {_f(m['mean'])} "
                         f"sigma {_f(m['sigma'])} worst {_f(m['worst'])} yield {100 * m['yield']:.1f} %")
    for f in res.failures:
        lines.append(f"FAILED RUN: {f['error']}\n    deck: {f['deck']}\n    log:  {f['log']}")
    lines.append(f"verdict: {'PASS' if res.ok else 'FAIL'}")
    return "\n".join(lines)


def to_json(res: SimResult) -> dict:
    rows = []
    for rr in res.rows:
        where, v = rr.worst()
        r = rr.row
        rows.append({"id": r.id, "condition": r.condition, "worst_point": where, "measured": v,
                     "limit": r.limit, "brief": r.brief, "unit": r.unit, "pass": rr.ok, "held": r.held, "detail": rr.detail,
                     "limit_reason": r.extra.get("limit_reason"), "ideal": r.extra.get("ideal"),
                     "values": rr.values, "info": rr.info, "mc": rr.mc})
    return {"kit": res.kit, "topology": res.topology, "pass": res.ok, "runs": res.runs,
            "seconds": res.seconds, "rows": rows, "failures": res.failures}


def json_bytes(res: SimResult) -> bytes:
    return json.dumps(to_json(res), indent=1, default=lambda x: None).encode()


def write_json(res: SimResult, path: Path) -> Path:
    replace_together({path: json_bytes(res)})
    return path


@plotting
def waves_png(kit: Kit, res: SimResult) -> bytes | None:
    """The typical transient of this run (its own waveform file), as PNG bytes; None without one."""
    if res.waves is None or not res.waves.is_file():
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    a = np.loadtxt(res.waves)
    t, vin, vout = a[:, 0] * 1e9, a[:, 1], a[:, 3]
    fig, ax = plt.subplots(figsize=(7, 3.2))
    ax.plot(t, vin, label="IN (VDDL domain)")
    ax.plot(t, vout, label="OUT (2 pF)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{res.topology} on {kit.name}, typical, 50 MHz")
    ax.grid(alpha=0.3)
    ax.legend(loc="right")
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, dpi=90, format="png")
    plt.close(fig)
    return buf.getvalue()


def sim_inputs(kit: Kit, rec: dict, spec: Spec | None = None) -> dict:
    """What a sim report depends on: the sizing record, the kit and spec files, the templates."""
    spec = spec or load_spec()
    ins = {"record": json.dumps(rec, sort_keys=True), "kit": kit.path, "spec": spec.path,
           **{f"kit_base:{p.name}": p for p in kit.bases},
           f"template:blocks/{rec['topology']}.spice.j2": TEMPLATES / "blocks" / f"{rec['topology']}.spice.j2"}
    for p in sorted((TEMPLATES / "benches").glob("*.j2")):
        ins[f"template:benches/{p.name}"] = p
    return ins


def status(res: SimResult) -> str:
    """PASS, FAIL (a row fails) or FAILED (a run failed: a tool error, no figures)."""
    return "FAILED" if res.failures else ("PASS" if res.ok else "FAIL")


def write_sim_report(kit: Kit, res: SimResult, rec: dict, scope: str, spec: Spec | None = None,
                     rdir: Path | None = None) -> Path:
    """reports/<kit>/<topology>/sim.txt with its stamp, sim.png and build/.../sim.json, replaced
    together (an old sim.png is removed when this run drew none)."""
    rdir = rdir or reports_dir() / kit.name / res.topology
    text = f"{scope}\n\n{table(res)}\n"
    st = stamp(sim_inputs(kit, rec, spec), tools=["ngspice"], status=status(res), scope=scope,
               run_folder=str(res.outdir))
    return write_report(rdir / "sim.txt", text, st, extra_files={
        rdir / "sim.png": waves_png(kit, res), build_dir(kit.name, res.topology) / "sim.json": json_bytes(res)})


def benchmark(kit: Kit, topology: str, mc_runs: int = 40) -> str:
    """Wall time of the CI bench set on one block, serial (one ngspice at a time) against parallel
    (one per core), in one run. Returns the table written to reports/bench_sim.md."""
    from .ngspice import cores
    n = cores()
    times = {}
    for label, jobs in (("serial", 1), ("parallel", n)):
        res = simulate(kit, topology, mc_runs=mc_runs, jobs=jobs)
        if res.failures:
            raise ZapError(f"bench-sim: {label} run had failed simulations: {res.failures[0]}")
        times[label] = (jobs, res.seconds, res.runs)
    s, p = times["serial"][1], times["parallel"][1]
    lines = ["# Simulation benchmark: CI bench set, serial vs parallel", "",
             f"Block {topology} on {kit.name}: the CI corner set plus {mc_runs}-run Monte Carlo, "
             f"{times['serial'][2]} ngspice processes ({MC_CHUNK} Monte Carlo samples per process). "
             f"Machine: {n} cores usable. Written by `make bench-sim`.", "",
             "| mode | parallel ngspice | wall time (s) |", "|---|---|---|",
             f"| serial | 1 | {s:.1f} |", f"| parallel | {n} | {p:.1f} |", "",
             f"Speed-up: **{s / p:.2f}x** on {n} cores.", ""]
    return "\n".join(lines)


def cli(args) -> int:
    args.corners = args.corners or "ci"
    if getattr(args, "benchmark", False):
        kit = load_kit(args.kits[0])
        rec = load_record(kit, args.topologies[0])
        text = benchmark(kit, args.topologies[0])
        print(text)
        write_report(reports_dir() / "bench_sim.md", text,
                     stamp(sim_inputs(kit, rec), tools=["ngspice"], status="PASS"))
        return 0
    ci = args.corners == "ci"
    mc = 40 if args.mc is None else args.mc
    bad = 0
    spec = load_spec()
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            rec = load_record(kit, t)
            res = simulate(kit, t, rec=rec, ci=ci, mc_runs=mc, jobs=args.jobs, quiet=args.quiet, spec=spec)
            print(table(res) + "\n")
            p = write_sim_report(kit, res, rec, f"corners: {args.corners}, Monte Carlo: {mc} runs", spec)
            print(f"wrote {p} ({status(res)}); run folder {res.outdir}")
            bad += not res.ok
    return 1 if bad else 0
