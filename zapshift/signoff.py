"""Sign-off of one sized block: every condition of "signed off" checked on the same build.

    layout -> kit DRC deck(s) + guard-ring rule -> LVS against the simulated netlist ->
    Magic extraction -> every spec row at the full corner set (and 40-run Monte Carlo where the row
    asks) on the extracted block

`run` does it without touching reports/ (the optimiser verifies candidates with it); `write` puts
the stamped drc.txt, lvs.txt, pex.md (+ pex.png) and sim.txt (schematic view) in
reports/<kit>/<topology>/ and the machine-readable build/<kit>/<topology>/signoff.json, which the
study, the ranking and reports/summary.json read back (stale or missing = not signed off).

    python -m zapshift signoff --kit K --topology T [--corners full|ci] [--mc 40]
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, ZapError, build_dir, reports_dir
from .kit import Kit, load_kit
from .netlist import load_record


@dataclass
class SignOff:
    kit: str
    topology: str
    rec: dict
    built: object
    pex: object                  # pex.PexResult
    drc: list                    # layout.Check per deck
    lvs: object                  # layout.Check
    seconds: float
    corners: str
    mc: int

    @property
    def ok(self) -> bool:
        return self.pex.ok and all(c.clean for c in self.drc) and self.lvs.clean

    def verdicts(self) -> dict:
        return {"extracted_rows": self.pex.ok, "drc": all(c.clean for c in self.drc), "lvs": self.lvs.clean,
                "devices_agree": self.pex.agreement.ok}


def run(kit: Kit, rec: dict, corners: str = "full", mc: int = 40, quiet: bool = False,
        outdir: Path | None = None, jobs: int | None = None) -> SignOff:
    from .layout import backend, build
    from .pex import run_block
    t0 = time.monotonic()
    topo = rec["topology"]
    base = Path(outdir) if outdir else build_dir(kit.name, topo)
    built = build(kit, topo, rec=rec, outdir=base)
    be = backend(kit)
    drc = be.drc(kit, built)
    lvs = be.lvs(kit, built, rec)
    p = run_block(kit, topo, corners=corners, mc=mc, quiet=quiet, rec=rec, outdir=base / "pex", built=built,
                  jobs=jobs)
    return SignOff(kit.name, topo, rec, built, p, drc, lvs, time.monotonic() - t0, corners, mc)


def _row_json(rr, sch_rr) -> dict:
    r = rr.row
    where, v = rr.worst()
    fin = lambda x: x if isinstance(x, (int, float)) and math.isfinite(x) else None  # noqa: E731
    return {"id": r.id, "kind": r.kind, "limit": r.limit, "brief": r.brief, "unit": r.unit,
            "condition": r.condition, "worst_point": where, "extracted": fin(v),
            "schematic": fin(sch_rr.worst()[1]) if sch_rr else None, "pass": rr.ok,
            "corners": {c: {"extracted": fin(x), "schematic": fin(sch_rr.values.get(c)) if sch_rr else None}
                        for c, x in rr.values.items()},
            "info": {c: fin(x) for c, x in rr.info.items()},
            "mc": {"extracted": rr.mc, "schematic": sch_rr.mc if sch_rr else None} if rr.mc else None}


def summary(kit: Kit, so: SignOff) -> dict:
    """signoff.json: what the ranking, the summary and the datasheet read."""
    p = so.pex
    sch = {r.row.id: r for r in p.sch.rows}
    rows = [_row_json(rr, sch.get(rr.row.id)) for rr in p.ext.rows]
    a = so.built.areas
    from .spec import load_spec
    spec = load_spec()
    for rid, key in (("area_shifter", "shifter"), ("area_driver", "driver")):
        r = spec.row(rid)
        rows.append({"id": rid, "kind": r.kind, "limit": r.limit, "brief": r.brief, "unit": r.unit,
                     "condition": "drawn", "extracted": a[key], "schematic": None, "pass": a[key] <= r.limit})
    return {"kit": so.kit, "topology": so.topology, "signed_off": so.ok and all(r["pass"] for r in rows),
            "verdicts": so.verdicts(), "corners": so.corners, "mc_runs": so.mc,
            "record": so.rec, "areas": a, "utilisation": so.built.extra.get("utilisation"),
            "footprint": so.built.extra.get("footprint"),
            "drc": [{"tool": c.tool, "clean": c.clean, "errors": sum(c.counts.values()), "by_rule": c.counts}
                    for c in so.drc],
            "lvs": {"tool": so.lvs.tool, "clean": so.lvs.clean, "detail": so.lvs.detail, "counts": so.lvs.counts},
            "extraction": {"mode": "C only (coupling kept)", "fingers": p.agreement.fingers,
                           "devices": p.agreement.extracted,
                           "caps_fF": {p.agreement.netmap.get(n, n): round(c * 1e15, 3) for n, c in p.c_only.caps.items()},
                           "caps_rc_fF": {p.agreement.netmap.get(n, n): round(c * 1e15, 3)
                                          for n, c in (p.rc.caps if p.rc else {}).items()}},
            "strap": p.strap, "rows": rows, "seconds": round(so.seconds, 1),
            "inputs": {"record": _sha(json.dumps(so.rec, sort_keys=True)),
                       "flow": flow_hash(kit, so.topology)}}


# templates no sign-off renders: the views' characterisation deck and the bank's (the bank step
# stamps its own report with them)
NOT_SIGNED_OFF = ("benches/liberty.cir.j2", "benches/crosstalk.cir.j2", "blocks/bank.spice.j2")


def signoff_templates(topology: str) -> list[Path]:
    """The templates a sign-off of `topology` renders: its block template with everything that
    imports or includes (closure), every bench and layout template but NOT_SIGNED_OFF. A change to
    another topology's block template or to the views' deck leaves this sign-off fresh."""
    import re
    tdir = ROOT / "templates"
    need, seen = [f"blocks/{topology}.spice.j2"], set()
    while need:
        rel = need.pop()
        if rel in seen:
            continue
        path = tdir / rel
        if not path.is_file():
            raise ZapError(f"signoff: template {path} (block template of {topology}) not found")
        seen.add(rel)
        need += re.findall(r"\{%-?\s*(?:from|import|include|extends)\s+[\"']([^\"']+)[\"']", path.read_text())
    others = {p.relative_to(tdir).as_posix() for p in tdir.rglob("*.j2")
              if not p.relative_to(tdir).as_posix().startswith("blocks/")}
    return [tdir / r for r in sorted(seen | (others - set(NOT_SIGNED_OFF)))]


def flow_hash(kit: Kit, topology: str) -> str:
    """Everything a sign-off result depends on besides the record: spec, kit, templates, the layout
    generator, the project rules, benches, extraction and netlist code."""
    import hashlib
    h = hashlib.sha256()
    files = [ROOT / "spec" / "spec.yaml", *kit.sources]
    files += signoff_templates(topology)
    files += sorted((ROOT / "zapshift" / "layout").glob("*.py"))
    files += sorted((ROOT / "rules").glob("*"))
    files += [ROOT / "zapshift" / f for f in ("sim.py", "pex.py", "netlist.py", "ngspice.py")]
    for f in files:
        h.update(f.relative_to(ROOT).as_posix().encode())
        h.update(f.read_bytes())
    h.update(topology.encode())
    return h.hexdigest()[:12]


def _sha(text: str) -> str:
    import hashlib
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def summary_path(kit_name: str, topology: str) -> Path:
    return build_dir(kit_name, topology) / "signoff.json"


def write(kit: Kit, so: SignOff) -> dict:
    """Stamped reports of a sign-off (drc.txt, lvs.txt, pex.md + png, sim.txt) and signoff.json."""
    from . import drc as drc_mod, lvs as lvs_mod, pex as pex_mod, sim
    rec = so.rec
    drc_mod.write_report(kit, so.built, rec, "drc.txt", drc_mod.report(kit.name, so.topology, so.drc, so.built.areas)
                         + _utilisation(so), "PASS" if all(c.clean for c in so.drc) else "FAIL")
    lvs_mod.write_report(kit, so.built, rec, "lvs.txt", lvs_mod.report(kit.name, so.topology, so.lvs),
                         "PASS" if so.lvs.clean else "FAIL")
    pex_mod.write(kit, so.pex, rec)
    sim.write_sim_report(kit, so.pex.sch, rec, f"schematic view, {so.pex.sch_scope} (the sign-off: the extracted "
                         f"view at {so.corners} corners, {so.mc}-run Monte Carlo, pex.md)")
    s = summary(kit, so)
    out = summary_path(kit.name, so.topology)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(s, indent=1, default=str))
    tmp.replace(out)
    return s


def _utilisation(so: SignOff) -> str:
    u = so.built.extra.get("utilisation")
    return "" if u is None else f"utilisation (device footprint / block boundary): {100 * u:.1f} %\n"


def committed_summary(kit_name: str, topology: str) -> dict | None:
    """The block's entry in the committed reports/summary.json ('blocks', or 'variants' for the
    enable variants and operating points), or None."""
    data = _read_json(reports_dir() / "summary.json")
    if not isinstance(data, dict):
        return None
    key = f"{kit_name}/{topology}"
    s = (data.get("blocks") or {}).get(key) or (data.get("variants") or {}).get(key)
    return s if isinstance(s, dict) and "inputs" in s else None


def load_summary(kit: Kit, topology: str, rec: dict | None = None) -> dict | None:
    """The block's sign-off when it describes the committed record and the present flow inputs,
    else None (stale: never counted as signed off). Read from build/<kit>/<topology>/signoff.json,
    or else from the committed reports/summary.json, whose entries carry the same hashes (a fresh
    clone ranks the committed study without re-running it, and only while nothing it depends on
    has changed)."""
    found = [s for s in (_read_json(summary_path(kit.name, topology)), committed_summary(kit.name, topology))
             if isinstance(s, dict)]
    if not found:
        return None
    rec = rec or load_record(kit, topology)
    want = {"record": _sha(json.dumps(rec, sort_keys=True)), "flow": flow_hash(kit, topology)}
    return next((s for s in found if all(s.get("inputs", {}).get(k) == v for k, v in want.items())), None)


def _read_json(p: Path) -> dict | None:
    try:
        return json.loads(p.read_text())
    except (OSError, json.JSONDecodeError):
        return None


def cli(args) -> int:
    corners = args.corners or "full"
    mc = 40 if args.mc is None else args.mc
    bad = 0
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            rec = load_record(kit, t)
            so = run(kit, rec, corners=corners, mc=mc, quiet=args.quiet, jobs=args.jobs)
            s = write(kit, so)
            print(f"{k}/{t}: {'SIGNED OFF' if s['signed_off'] else 'not signed off'} "
                  f"(extracted rows {'PASS' if so.pex.ok else 'FAIL'}, DRC {'clean' if s['verdicts']['drc'] else 'FAIL'}, "
                  f"LVS {'match' if so.lvs.clean else 'FAIL'}; block {so.built.areas['block']:.1f} um^2, "
                  f"{so.seconds / 60:.1f} min)")
            bad += not s["signed_off"]
    return 1 if bad else 0
