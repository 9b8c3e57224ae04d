"""zapshift-study: level shifter + tapered gate driver, sized and signed off on SG13G2 and SKY130."""
import functools
import os
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sg13g2", "sky130")             # the main study: what a run without --kit covers
# Operating-point variants of a kit (kits/<point>.yaml `inherits:` a kit of KITS and overrides a
# few fields, e.g. the 5 V high side on SKY130, issue 14). Named with --kit; never part of the
# default both-kits runs, the ranking or the milestone-1 record, which stay the 3.3 V study.
POINTS = ("sky130_5v",)
ALL_KITS = KITS + POINTS
TOPOLOGIES = ("cross_coupled", "wilson", "split_input")
VARIANT_TOPOLOGIES = tuple(f"{t}_en" for t in TOPOLOGIES)     # next release: with a low-side EN pin


class ZapError(Exception):
    """One clear message for the user: names the file and the field (or the tool) at fault."""


def build_root() -> Path:
    """build/ of the work tree, or $ZAPSHIFT_BUILD (tests point it at a scratch folder)."""
    return Path(os.environ.get("ZAPSHIFT_BUILD") or ROOT / "build")


def reports_dir() -> Path:
    """reports/ of the work tree (the committed reports), or $ZAPSHIFT_REPORTS."""
    return Path(os.environ.get("ZAPSHIFT_REPORTS") or ROOT / "reports")


def build_dir(kit: str, topology: str | None = None) -> Path:
    d = build_root() / kit / (topology or "_kit")
    d.mkdir(parents=True, exist_ok=True)
    return d


PLOT_LOCK = threading.RLock()


def plotting(fn):
    """One matplotlib figure at a time: pyplot's figure registry is not thread-safe, and the study
    writes several blocks' (and both kits') reports from threads."""
    @functools.wraps(fn)
    def locked(*a, **k):
        with PLOT_LOCK:
            return fn(*a, **k)
    return locked
