"""Batch ngspice 45 through spicelib: write decks, run them in parallel, read back the figures.

A deck reports its figures by echoing lines 'ZAP <name> <value>' from its .control section and
'ZAP_DONE' at its end (spicelib passes -r, under which ngspice drops .meas in batch mode, so all
measuring happens in .control). A deck that fails, times out or leaves a figure out is reported
with its deck and log path; it is never dropped silently.

Every run starts from a clean slate: the deck's .log, .raw and .exe.log (and its waveform file)
are removed before it runs, so a run that writes no log fails; nothing of an earlier run is read.
"""
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import ZapError, tools
from .kit import Kit

NGspiceSimulator.set_compatibility_mode(None)   # spicelib's default 'kiltpsa' breaks '.lib file section'
tools.hook_spicelib()                           # spicelib builds the command; tools.py starts and ends it
ZAP = re.compile(r"^ZAP\s+(\S+)\s+(\S+)\s*$")


@dataclass
class Result:
    deck: Path
    ok: bool
    values: dict = field(default_factory=dict)
    error: str | None = None

    @property
    def log(self) -> Path:
        return self.deck.with_suffix(".log")

    def __getitem__(self, key):
        return self.values[key]


def cores() -> int:
    """Cores this process may use (CI may pin it to fewer than the machine has)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def prepare_dir(kit: Kit, d: Path) -> Path:
    """A run folder with the kit's .spiceinit beside the decks, single-threaded for parallel runs."""
    d.mkdir(parents=True, exist_ok=True)
    text = ""
    if kit["spice"].get("spiceinit"):
        src = kit.pdk / kit["spice"]["spiceinit"]
        if not src.is_file():
            raise ZapError(f"{kit.path}: spice.spiceinit points at {src}, which does not exist")
        text = src.read_text()
    (d / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return d


def parse_log(deck: Path, expect=()) -> Result:
    log = deck.with_suffix(".log")
    if not log.exists():
        return Result(deck, False, error=f"no log written ({log})")
    text = log.read_text(errors="replace")
    vals, done = {}, False
    for line in text.splitlines():
        line = line.strip()
        if line == "ZAP_DONE":
            done = True
        m = ZAP.match(line)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass                      # an unset ngspice variable echoes as text: counted missing below
    missing = [k for k in expect if k not in vals]
    if not done:
        errs = [ln for ln in text.splitlines() if "error" in ln.lower() or "abort" in ln.lower()]
        return Result(deck, False, vals, "simulation did not finish" + (f": {errs[0].strip()}" if errs else ""))
    if missing:
        return Result(deck, False, vals, f"figures not measured: {', '.join(missing)}")
    return Result(deck, True, vals)


def outputs(deck: Path) -> list[Path]:
    """Everything a run of the deck writes and a later step reads."""
    return [deck.with_suffix(s) for s in (".log", ".raw", ".exe.log")] + \
        [deck.with_name(f"{deck.stem}_waves.txt")]


def clean_slate(deck: Path) -> None:
    for p in outputs(deck):
        p.unlink(missing_ok=True)


def _run_one(deck: Path, timeout: float, expect, env: dict) -> Result:
    try:
        with tools.thread_env(env):
            NGspiceSimulator.run(deck, cwd=deck.parent, timeout=timeout, exe_log=True)
    except Exception as e:                 # timeout or missing executable: still one clear result
        return Result(deck, False, error=f"{type(e).__name__}: {e}")
    return parse_log(deck, expect)


def run(kit: Kit, decks: list[Path], expect=(), jobs: int | None = None, timeout: float = 600,
        label: str = "ngspice", quiet: bool = False) -> list[Result]:
    """Run decks (already written, each in a prepared folder); results in the order given."""
    env = kit.env()
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise ZapError(f"{kit.path}: tool 'ngspice' (tools.need) is not on PATH (needed for every simulation step)")
    jobs = cores() if jobs is None else jobs
    if jobs < 1:
        raise ZapError(f"ngspice: jobs must be at least 1, got {jobs}")
    for d in decks:
        clean_slate(Path(d))
    results: dict[Path, Result] = {}
    with Progress(TextColumn(f"[bold]{label}"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                  transient=True, disable=quiet) as bar:
        task = bar.add_task(label, total=len(decks))
        pool = ThreadPoolExecutor(max_workers=jobs)
        try:
            futs = {pool.submit(_run_one, Path(d), timeout, expect, env): Path(d) for d in decks}
            for f in as_completed(futs):
                results[futs[f]] = f.result()
                bar.advance(task)
        finally:                           # an interrupt: queued decks never start
            pool.shutdown(wait=True, cancel_futures=True)
    return [results[Path(d)] for d in decks]


def require_ok(results: list[Result]) -> list[Result]:
    bad = [r for r in results if not r.ok]
    if bad:
        r = bad[0]
        raise ZapError(f"simulation failed: {r.error}\n  deck: {r.deck}\n  log:  {r.log}"
                       + (f"\n  ({len(bad) - 1} more failed)" if len(bad) > 1 else ""))
    return results
