"""DRC of the built block: every opinion the kit signs off with (kits/<kit>.yaml layout backend),
reported by rule; a short report goes to reports/<kit>/<topology>/drc.txt.

The report carries a stamp of what it checked (GDS, record, kit file, guard-ring rule, tool
versions). A run that fails for a tool reason rewrites the report marked FAILED (stamped with the
GDS it could not check), so a CLEAN report never stands beside a changed GDS."""
import json
from pathlib import Path

from . import ROOT, ZapError, reports_dir
from .layout import Built, Check, backend, blocks
from .report import stamp, verdict, write_report as _write_stamped


def report(kit_name: str, topology: str, checks: list[Check], areas: dict) -> str:
    lines = [f"DRC  {kit_name} / {topology}", ""]
    for c in checks:
        lines.append(f"{c.tool}: {'CLEAN' if c.clean else 'FAIL'}  ({sum(c.counts.values())} errors, {c.seconds:.1f} s)")
        for rule, n in sorted(c.counts.items()):
            lines.append(f"    {rule:30s} {n}")
        if c.detail:
            lines.append(f"    {c.detail}")
    verdict = all(c.clean for c in checks)
    lines += ["", f"drawn area (um^2): shifter {areas['shifter']:.1f}, driver {areas['driver']:.1f}, "
              f"block {areas['block']:.1f}", f"verdict: {'PASS' if verdict else 'FAIL'}", ""]
    return "\n".join(lines)


def failed_report(step: str, kit_name: str, topology: str, error: str) -> str:
    return "\n".join([f"{step}  {kit_name} / {topology}", "", f"FAILED (the check did not run to a verdict): {error}",
                      "", "verdict: FAILED", ""])


def report_path(kit_name: str, topology: str, name: str) -> Path:
    return reports_dir() / kit_name / topology / name


def tools_of(kit) -> list[str]:
    t = [x for x in kit["tools"].get("need", []) if x != "ngspice"]
    if kit["tools"].get("python"):
        t.append(kit["tools"]["python"])
    return t


def inputs(kit, built: Built, rec: dict) -> dict:
    """What a DRC/LVS report of this block depends on."""
    ins = {"gds": built.gds, "record": json.dumps(rec, sort_keys=True), "kit": kit.path,
           **{f"kit_base:{p.name}": p for p in kit.bases}}
    rule = (kit.data.get("layout") or {}).get("guard_ring_rule")
    if rule and (ROOT / rule).is_file():
        ins["guard_ring_rule"] = ROOT / rule
    return ins


def write_report(kit, built: Built, rec: dict, name: str, text: str, status: str) -> Path:
    st = stamp(inputs(kit, built, rec), tools=tools_of(kit), status=status)
    return _write_stamped(report_path(kit.name, built.topology, name), text, st)


def mark_failed(kit, built: Built, rec: dict, name: str, step: str, error: ZapError) -> None:
    """Rewrite the report marked FAILED; if even that cannot be written, say both (the old report
    is then left as it was, and its stamp no longer matches the GDS)."""
    try:
        write_report(kit, built, rec, name, failed_report(step, kit.name, built.topology, str(error)), "FAILED")
    except ZapError as w:
        raise ZapError(f"{error}\n  and the report could not be marked FAILED: {w}") from None


def check_block(kit, built: Built, rec: dict | None = None) -> bool:
    """Run every DRC opinion on a built block, write and print its report; True when clean. A tool
    failure rewrites the report marked FAILED, then raises."""
    if rec is None:
        from .netlist import load_record
        rec = load_record(kit, built.topology)
    try:
        checks = backend(kit).drc(kit, built)
    except ZapError as e:
        mark_failed(kit, built, rec, "drc.txt", "DRC", e)
        raise
    text = report(kit.name, built.topology, checks, built.areas)
    print(text)
    ok = all(c.clean for c in checks)
    write_report(kit, built, rec, "drc.txt", text, "PASS" if ok else "FAIL")
    return ok


def read_verdict(kit, built: Built, rec: dict, name: str = "drc.txt") -> tuple[str, str]:
    """What a later step may believe of the block's DRC (or LVS) report: PASS only when the report
    is fresh (its stamp matches this GDS, record and kit) and says PASS."""
    return verdict(report_path(kit.name, built.topology, name), inputs(kit, built, rec))


def cli(args) -> int:
    return 0 if all([check_block(kit, b, rec) for kit, _, rec, b in blocks(args)]) else 1
