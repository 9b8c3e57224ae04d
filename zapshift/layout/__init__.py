"""Layout of the block (shifter + tapered driver) from its sizing record.

Each kit names its layout backend in kits/<kit>.yaml (`layout.backend`): a module of this package
that implements

    build(kit, rec, outdir, fault=None) -> Built      # GDS of the whole block (+ per-cell areas)
    drc(kit, built) -> list[Check]                    # every DRC opinion the kit signs off with
    lvs(kit, built, rec) -> Check                     # LVS against a netlist from the same record

`fault` plants a named fault for the tests ('short_out', 'well_spacing', 'wrong_width').
The commands `python -m zapshift layout|drc|lvs` call these through this module.
"""
import importlib
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ZapError, build_dir
from ..kit import Kit, load_kit
from ..netlist import load_record


@dataclass
class Built:
    kit: str
    topology: str
    gds: Path                 # the whole block, top cell named after the topology
    cell: str
    areas: dict               # um^2: 'shifter', 'driver', 'block' (drawn boundaries)
    outdir: Path
    seconds: float = 0.0
    extra: dict = field(default_factory=dict)


@dataclass
class Check:
    tool: str                 # e.g. 'KLayout sg13g2 deck (main+extra, no density)'
    clean: bool               # the sign-off verdict
    counts: dict              # rule or category -> count (empty when clean)
    log: Path                 # where the full database / log is (under build/)
    seconds: float
    detail: str = ""          # one line: the phrase the verdict was read from


def backend(kit: Kit):
    name = kit.data.get("layout", {}).get("backend")
    if not name:
        raise ZapError(f"{kit.path}: missing field 'layout.backend'")
    return importlib.import_module(f".{name}", __package__)


def build(kit: Kit, topology: str, fault: str | None = None, outdir: Path | None = None,
          rec: dict | None = None) -> Built:
    rec = rec or load_record(kit, topology)
    outdir = outdir or build_dir(kit.name, topology)
    t0 = time.monotonic()
    b = backend(kit).build(kit, rec, outdir, fault=fault)
    b.seconds = time.monotonic() - t0
    return b


def build_bank(kit: Kit, topology: str, channels: int = 4, fault: str | None = None,
               outdir: Path | None = None, rec: dict | None = None) -> Built:
    """A bank of `channels` copies of the block in one cell, the LV islands inside one shared guard
    ring (issue 15); the kit's backend draws it (`build_bank(kit, rec, outdir, channels, fault)`)."""
    rec = rec or load_record(kit, topology)
    be = backend(kit)
    if not hasattr(be, "build_bank"):
        raise ZapError(f"layout backend {kit.data['layout']['backend']} draws no bank yet")
    outdir = outdir or build_dir(kit.name, topology) / "bank"
    t0 = time.monotonic()
    b = be.build_bank(kit, rec, outdir, channels=channels, fault=fault)
    b.seconds = time.monotonic() - t0
    return b


def blocks(args):
    """(kit, topology, record, built block) for every kit and topology the command names."""
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            rec = load_record(kit, t)
            yield kit, t, rec, build(kit, t, rec=rec)


def line(kit_name: str, topology: str, b: Built) -> str:
    a = b.areas
    s = (f"{kit_name:7s} {topology:14s} {b.gds}  shifter {a['shifter']:7.1f}  driver {a['driver']:7.1f}  "
         f"block {a['block']:7.1f} um^2")
    if "utilisation" in b.extra:
        s += f"  footprint {b.extra['footprint']:6.1f} um^2  utilisation {100 * b.extra['utilisation']:4.1f} %"
    return s + f"  ({b.seconds:.1f} s)"


def cli(args) -> int:
    """python -m zapshift layout: build every named block, print its drawn areas, transistor
    footprint and utilisation (footprint / block boundary)."""
    for kit, t, _, b in blocks(args):
        print(line(kit.name, t, b))
    return 0
