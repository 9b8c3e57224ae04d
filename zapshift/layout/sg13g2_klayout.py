"""SG13G2 layout backend: GDS from the sizing record with klayout.db and the kit's SG13_dev PCells,
the kit's full KLayout DRC deck (+ the project's guard-ring rule) and the kit's KLayout LVS.

    build(kit, rec, outdir, fault=None) -> Built
    build_bank(kit, rec, outdir, channels=4, fault=None) -> Built   # sg13g2_bank.py
    drc(kit, built) -> [Check, Check]     # kit deck (main + extra rules, no density), guard-ring rule
    lvs(kit, built, rec) -> Check         # run_lvs.py --run_mode=deep against the rendered netlist as CDL

Blocks: every topology and its enable variant (<topology>_en: pins IN EN OUT VDDL VDDH VSS, the
enable gate's six LV devices in the island), inverted or not (the record's 'invert' moves the
driver's tap; the layout follows the rendered netlist). A bank's Built has the bank netlist as its
CDL, so drc() and lvs() sign it off like a block.

The floorplan is described in sg13g2_geom.py. Built.extra holds, besides the CDL path:
    strap        {"metal", "width", "length", "rect"}: the OUT strap (um, top-cell coordinates); width
                 is measured across the current (the plate's x extent), length along it
    footprint    um^2: sum over transistors of the bounding box of the device's Activ
    utilisation  footprint / block boundary area
    cells        part -> cell name ('shifter', 'driver', 'block')
Planted faults (build(..., fault=NAME)), each caught by the check named:
    short_out         an output NMOS drain stripe runs to VSS                  -> LVS
    open_out          the strap plate cut between the output NMOS and the pin  -> LVS
    wrong_width       layout.fault_device drawn at 0.8x finger width           -> LVS (size)
    wrong_length      layout.fault_device drawn at 1.25x L                     -> LVS (size)
    vddh_vddl_short   an M2 wire from the VDDL tap to the VDDH bar            -> LVS
    well_spacing      an HV n-well finger 1.2 um from the LV n-well            -> kit DRC (NW.b1)
    guard_ring_gap    a segment of the guard ring removed                      -> guard-ring rule (GR.a)
(each works on enable blocks too) and, for build_bank:
    island_outside    the last channel's island in a ring of its own           -> guard-ring rule (GR.f)
"""
from __future__ import annotations

import shutil
import subprocess
import threading
import time
from pathlib import Path

import klayout.db as db

from .. import ROOT, ZapError, tools
from ..hand import strap as hand_strap
from ..kit import Kit
from ..netlist import BLOCK_PINS, render_block
from . import Built, Check
from . import sg13g2_geom as G

FAULTS = ("short_out", "open_out", "wrong_width", "wrong_length", "vddh_vddl_short", "well_spacing",
          "guard_ring_gap")
TIMEOUT = 1800             # s, per kit DRC/LVS runner or KLayout rule run (its process tree is ended after)
# s, one attempt of the kit DRC deck. KLayout's multi-threaded deep mode has been seen to stall: in
# the CI run of 2026-12-16 the sg13g2_maximal deck sat for 30 min at 240 % CPU right after "deep mode
# is enabled" on a bank GDS that it checks in 43 s alone (250 s with six copies at once on 8 cores).
# A stalled attempt is ended (whole tree) and run once more; a second stall fails the check.
# The retry runs the deck with one thread (KLayout's threaded deep mode has also segfaulted, twice in
# a row on one bank in CI, 2026-12-16).
DRC_ATTEMPT = 900          # (below TIMEOUT: the attempt's own limit is the one that applies)


def _layout_cfg(kit: Kit) -> dict:
    lay = kit.data.get("layout") or {}
    for key in ("pcells", "pcell_lib", "rules", "guard_ring_rule", "fault_device"):
        if key not in lay:
            raise ZapError(f"{kit.path}: missing field 'layout.{key}'")
    return lay


def _layers(kit: Kit) -> dict:
    L = {k: tuple(v) for k, v in kit["layers"].items()}
    for term, v in kit["markers"].items():
        L[f"mark_{term}"] = tuple(v)
    for need in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text", "Via1", "Metal2",
                 "NWell", "pSD", "ThickGateOx", "prBoundary"):
        if need not in L:
            raise ZapError(f"{kit.path}: field 'layers' has no '{need}'")
    for term in ("OUT", "VDDH", "VSS"):
        if f"mark_{term}" not in L:
            raise ZapError(f"{kit.path}: field 'markers' has no '{term}'")
    return L


_STRAP = {}


def strap_width(kit: Kit) -> tuple[str, int]:
    """The hand analysis' strap (metal, width nm on the grid, rounded up)."""
    key = str(kit.path)
    if key not in _STRAP:
        s = hand_strap(kit)
        if s["metal"] != kit["strap_metal"]:
            raise ZapError(f"{kit.path}: strap_metal {kit['strap_metal']} but the hand analysis sized {s['metal']}")
        if s["metal"] != "Metal1":
            raise ZapError(f"{kit.path}: the SG13G2 generator draws the OUT strap in Metal1, not {s['metal']}")
        _STRAP[key] = (s["metal"], G.up5(int(round(s["width"] * 1000 + 0.499))))
    return _STRAP[key]


# ---------------------------------------------------------------------------------------- build

_BUILD_LOCK = threading.Lock()    # klayout.db and the PCell library are not thread-safe


def build(kit: Kit, rec: dict, outdir: Path, fault: str | None = None) -> Built:
    with _BUILD_LOCK:
        return _build(kit, rec, outdir, fault)


def build_bank(kit: Kit, rec: dict, outdir: Path, channels: int = 4, fault: str | None = None) -> Built:
    """`channels` copies of the record's block in one cell, their LV islands in one guard ring
    (sg13g2_bank.py). Built.cell = bank_<topology>; Built.extra['pins'] = the bank's pins in order;
    Built.extra['cdl'] = the bank netlist (templates/blocks/bank.spice.j2) for lvs()."""
    from .sg13g2_bank import _build_bank
    with _BUILD_LOCK:
        return _build_bank(kit, rec, Path(outdir), channels, fault)


def prepare(kit: Kit, rec: dict) -> dict:
    """Everything a build needs from the kit and the record: layout config, layers (also set in
    sg13g2_geom.LAYERS), rules, strap, the rendered block's name, pins and devices, its inputs and
    rails. Call with _BUILD_LOCK held."""
    cfg = _layout_cfg(kit)
    L = _layers(kit)
    G.LAYERS.clear()
    G.LAYERS.update(L)
    G.load_pcells(kit.pdk / cfg["pcell_lib"])
    R = G.Rules(cfg["rules"])
    metal, sw = strap_width(kit)
    text = render_block(kit, rec)
    name, pins, devs = G.parse_block(text)
    want = BLOCK_PINS.get(rec["topology"])
    if want is None or pins != want:
        raise ZapError(f"templates/blocks/{rec['topology']}.spice.j2: pins {pins}, the layout expects "
                       f"{' '.join(want or BLOCK_PINS['cross_coupled'])}")
    inputs = [p for p in pins if p not in ("OUT", "VDDL", "VDDH", "VSS")]
    rails = {"VSS": kit.device("hv_nmos")["body"], "VDDH": kit.device("hv_pmos")["body"],
             "VDDL": kit.device("lv_pmos")["body"]}
    return dict(cfg=cfg, L=L, R=R, metal=metal, sw=sw, text=text, name=name, pins=pins, devs=devs, inputs=inputs,
                rails=rails)


def _build(kit: Kit, rec: dict, outdir: Path, fault: str | None) -> Built:
    if fault is not None and fault not in FAULTS:
        raise ZapError(f"unknown layout fault '{fault}' (known: {', '.join(FAULTS)})")
    P = prepare(kit, rec)
    cfg, L, R, metal, sw = P["cfg"], P["L"], P["R"], P["metal"], P["sw"]
    name, pins, devs, inputs, rails = P["name"], P["pins"], P["devs"], P["inputs"], P["rails"]
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    blk, facts = G.assemble(ly, name, devs, rails, R, cfg["pcells"], fault, cfg["fault_device"], sw,
                             inputs)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / (f"{name}.gds" if fault is None else f"{name}_{fault}.gds")
    areas = G.write_gds(blk, gds, L)
    # the CDL LVS compares against: the rendered (simulated) netlist, line by line
    cdl = gds.with_suffix(".cdl")
    write_cdl(name, pins, devs, cdl)
    s = facts["strap_rect"]
    foot = facts["footprint_nm2"] * 1e-6
    extra = {"cdl": cdl, "fault": fault, "facts": facts, "cells": dict(blk.names),
             "strap": {"metal": metal, "width": s.width() / 1000.0, "length": s.height() / 1000.0,
                       "rect": (s.left / 1000.0, s.bottom / 1000.0, s.right / 1000.0, s.top / 1000.0)},
             "footprint": foot, "utilisation": foot / areas["block"]}
    return Built(kit.name, rec["topology"], gds, name, areas, outdir, extra=extra)


def write_cdl(name: str, pins: list[str], devs: list, path: Path) -> None:
    """CDL of the block: a mechanical translation of the rendered netlist (the one simulated), one
    M line per X line with the same nodes, model, W, L and ng. The layout draws exactly these
    sizes (sg13g2_geom.make_macro raises ZapError otherwise)."""
    tmp = path.with_suffix(".cdl.tmp")
    tmp.write_text(cdl_text(name, pins, devs))
    tmp.replace(path)


def cdl_text(name: str, pins: list[str], devs: list) -> str:
    lines = [f"* {name}: the rendered block netlist as CDL (written by zapshift; sizes as simulated)",
             f".SUBCKT {name} {' '.join(pins)}"]
    for d in devs:
        lines.append(f"M{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.text['w']} L={d.text['l']} "
                     f"ng={d.nf} M=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------- DRC

def _rdb_counts(path: Path, with_total: bool = False):
    """Items per rule (category) of a KLayout report database; with_total also the number of rule
    categories it holds (the rules that ran)."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(path))
    counts = {}
    ncat = 0
    for cat in r.each_category():
        ncat += 1
        n = cat.num_items()
        if n:
            counts[cat.name()] = n
        for sub in cat.each_sub_category():
            if sub.num_items() and sub.name() not in counts:
                counts[f"{cat.name()}.{sub.name()}"] = sub.num_items()
    return (counts, ncat) if with_total else counts


def _start_kit_drc(kit: Kit, b: Built, d: Path, threads: int | None = None):
    """run_drc.py on the block; threads: KLayout's thread count for the deck (run_drc.py passes
    --density_thr to every deck as `threads`; default: all cores)."""
    py = kit.python()                      # ZapError naming kits/<kit>.yaml tools.python when missing
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    cmd = [py, str(kit.tool_path("drc")), f"--path={b.gds}", f"--run_dir={d}", f"--topcell={b.cell}",
           "--no_density"] + ([f"--density_thr={threads}"] if threads else [])
    log = open(d / "run.log", "w")
    return tools.start(cmd, stdout=log, stderr=subprocess.STDOUT, env=kit.env(), cwd=d,
                       timeout=DRC_ATTEMPT, source=kit.source("python"), what="run_drc.py"), log


def _wait_kit_drc(pk, lk) -> tuple[int | None, str]:
    """(exit code, '') of a started kit DRC run, or (None, why) when it stalled past DRC_ATTEMPT
    (its process tree ended)."""
    try:
        return pk.wait(), ""
    except tools.ToolTimeout as e:
        return None, f"stalled past {e.timeout:g} s ({tools.describe_ended(e.ended)})"
    finally:
        lk.close()


def _start_guard(kit: Kit, gds: Path, cell: str, d: Path):
    rule = ROOT / _layout_cfg(kit)["guard_ring_rule"]
    if not rule.exists():
        raise ZapError(f"{kit.path}: layout.guard_ring_rule {rule} does not exist")
    if shutil.which("klayout", path=kit.env().get("PATH")) is None:
        raise ZapError(f"{kit.path}: tool 'klayout' (tools.need) is not on PATH (guard-ring rule)")
    d.mkdir(parents=True, exist_ok=True)
    rep = d / "guard_ring.lyrdb"
    if rep.exists():
        rep.unlink()
    gap = float(_layout_cfg(kit)["rules"]["well_gap"])
    cmd = ["klayout", "-b", "-r", str(rule), "-rd", f"input={gds}", "-rd", f"report={rep}",
           "-rd", f"topcell={cell}", "-rd", f"well_gap={gap}"]
    log = open(d / "guard_ring.log", "w")
    return tools.start(cmd, stdout=log, stderr=subprocess.STDOUT, env=kit.env(), timeout=TIMEOUT,
                       source=kit.source("need"), what="klayout guard-ring rule"), log


def _guard_result(d: Path, rc: int, seconds: float) -> Check:
    rep = d / "guard_ring.lyrdb"
    if rc != 0 or not rep.exists():
        raise ZapError(f"guard-ring rule failed to run (exit {rc}); see {d / 'guard_ring.log'}")
    gc = _rdb_counts(rep)
    return Check("guard-ring rule (rules/guard_ring_sg13g2.drc)", not gc, gc, rep, seconds,
                 "closed p+ ring round every core n-well, HV region >= well_gap from it")


def guard_ring(kit: Kit, gds: Path, cell: str, d: Path) -> Check:
    """The project's guard-ring rule alone on a GDS."""
    t0 = time.monotonic()
    p, log = _start_guard(kit, gds, cell, d)
    rc = p.wait()
    log.close()
    return _guard_result(d, rc, time.monotonic() - t0)


def _crashed(log: str) -> bool:
    """A deck run killed by a signal (KLayout segfaults now and then under heavy load)."""
    return "returned non-zero exit status" in log and "Traceback" in log


def drc(kit: Kit, b: Built) -> list[Check]:
    base = b.gds.parent / (b.gds.stem + "_drc")
    t0 = time.monotonic()
    pk, lk = _start_kit_drc(kit, b, base / "kit")
    pg, lg = _start_guard(kit, b.gds, b.cell, base)
    rg = pg.wait()
    tg = time.monotonic() - t0
    lg.close()
    rk, stalled = _wait_kit_drc(pk, lk)
    log = (base / "kit" / "run.log").read_text(errors="replace")
    retried = ""
    if stalled or (rk != 0 and _crashed(log)):   # one retry of a stalled or crashed run, never of a violation
        # single-threaded: the stalls and the segfaults are KLayout's threaded deep mode (a crash
        # twice in a row in the CI run of 7626742; KLayout issue 1907 "iHP DRC causes segfaults
        # randomly", threaded); one thread is slower and has not failed
        why = f"stalled deck run ({stalled})" if stalled else "crashed deck run"
        retried = f"; retried once single-threaded after a {why}"
        rk, stalled = _wait_kit_drc(*_start_kit_drc(kit, b, base / "kit", threads=1))
        if stalled:
            raise ZapError(f"kit DRC of {b.gds} {stalled}, twice; see {base / 'kit' / 'run.log'}")
        log = (base / "kit" / "run.log").read_text(errors="replace")
    tk = time.monotonic() - t0
    checks = []
    dbs = sorted((base / "kit").glob("*.lyrdb"))
    if not dbs:
        raise ZapError(f"kit DRC wrote no .lyrdb (exit {rk}); see {base / 'kit' / 'run.log'}:\n{log[-1500:]}")
    counts = {}
    ncat = 0
    for p in dbs:
        c, n = _rdb_counts(p, with_total=True)
        ncat += n
        for k, v in c.items():
            counts[k] = counts.get(k, 0) + v
    crashed = rk != 0 and not counts
    if crashed:     # the runner failed without reporting a violation: say so, never pass
        counts = {"run failed (no verdict)": 1}
    ok = rk == 0 and not counts
    detail = f"run_drc.py exit {rk}; {ncat} rule categories in {', '.join(p.name for p in dbs)}"
    if crashed:
        tail = [ln for ln in log.splitlines() if "returned non-zero exit status" in ln]
        detail += "; a deck run failed: " + (tail[-1][-160:] if tail else "see run.log")
    checks.append(Check("KLayout sg13g2 deck (run_drc.py main+extra, --no_density)", ok, counts,
                        dbs[0], tk, detail + retried))
    checks.append(_guard_result(base, rg, tg))
    return checks


# ---------------------------------------------------------------------------------------- LVS

def lvs(kit: Kit, b: Built, rec: dict) -> Check:
    d = b.gds.parent / (b.gds.stem + "_lvs")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    py = kit.python()                      # ZapError naming kits/<kit>.yaml tools.python when missing
    cmd = [py, str(kit.tool_path("lvs")), f"--layout={b.gds}", f"--netlist={b.extra['cdl']}",
           f"--run_dir={d}", f"--topcell={b.cell}", "--run_mode=deep"]
    t0 = time.monotonic()
    with open(d / "run.log", "w") as log:
        rc = tools.run(cmd, stdout=log, stderr=subprocess.STDOUT, capture=False, env=kit.env(), cwd=d,
                       timeout=TIMEOUT, source=kit.source("python"), what="run_lvs.py").returncode
    dt = time.monotonic() - t0
    text = (d / "run.log").read_text(errors="replace")
    for p in d.glob("*.log"):
        if p.name != "run.log":
            text += p.read_text(errors="replace")
    match = "Congratulations! Netlists match." in text
    mism = "Netlists don't match" in text
    dbs = sorted(d.glob("*.lvsdb"))
    if not dbs:
        raise ZapError(f"kit LVS wrote no .lvsdb (exit {rc}); see {d / 'run.log'}:\n{text[-1500:]}")
    counts, black = lvsdb_counts(dbs[0])
    sizes = counts.pop("size", [])
    clean = match and not mism and not any(v for k, v in counts.items() if k != "devices matched") and not black
    if match == mism:
        detail = f"log has neither/both verdict lines (exit {rc})"
    else:
        detail = "log: 'Netlists match'" if match else "log: 'Netlists don't match'"
    if black:
        detail += f"; black-boxed: {', '.join(black)}"
    if sizes:
        detail += "; size: " + "; ".join(sizes)
    return Check("KLayout sg13g2 LVS (run_lvs.py --run_mode=deep)", clean, counts, dbs[0], dt, detail)


def lvsdb_counts(path: Path) -> tuple[dict, list]:
    """Mismatch counts by kind from the cross-reference of an .lvsdb, and circuits without devices
    (black boxes) on the layout side."""
    l2n = db.LayoutVsSchematic()
    l2n.read(str(path))
    xref = l2n.xref()
    c = {"devices matched": 0, "device size mismatches": 0, "devices unmatched": 0, "nets unmatched": 0,
         "pins unmatched": 0, "circuits unmatched": 0}
    black = []
    S = db.NetlistCrossReference
    for cp in xref.each_circuit_pair():
        if cp.status() not in (S.Match, S.MatchWithWarning):
            c["circuits unmatched"] += 1
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            sized = a is not None and b is not None and any(
                abs(a.parameter(p) - b.parameter(p)) > 1e-6 * max(abs(b.parameter(p)), 1e-9) for p in ("W", "L"))
            if sized:
                c["device size mismatches"] += 1
                c.setdefault("size", []).append(f"{b.expanded_name()} W {a.parameter('W'):.4g}/{b.parameter('W'):.4g}"
                                                f" L {a.parameter('L'):.4g}/{b.parameter('L'):.4g} (layout/schematic)")
            elif dp.status() in (S.Match, S.MatchWithWarning) and a is not None and b is not None:
                c["devices matched"] += 1
            else:
                c["devices unmatched"] += 1
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (S.Match, S.MatchWithWarning):
                c["nets unmatched"] += 1
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in (S.Match, S.MatchWithWarning):
                c["pins unmatched"] += 1
    # own cells left without devices after alignment would be black boxes
    for ckt in l2n.netlist().each_circuit():
        if ckt.pin_count() and not any(True for _ in ckt.each_device()) \
                and not any(True for _ in ckt.each_subcircuit()):
            black.append(ckt.name)
    return c, black
