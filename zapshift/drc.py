"""DRC of the built block: every opinion the kit signs off with (kits/<kit>.yaml layout backend),
reported by rule; a short report goes to reports/<kit>/<topology>/drc.txt."""
from . import ROOT
from .layout import Built, Check, backend, blocks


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


def write_report(kit_name: str, topology: str, name: str, text: str):
    p = ROOT / "reports" / kit_name / topology / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def check_block(kit, built: Built) -> bool:
    """Run every DRC opinion on a built block, write and print its report; True when clean."""
    checks = backend(kit).drc(kit, built)
    text = report(kit.name, built.topology, checks, built.areas)
    print(text)
    write_report(kit.name, built.topology, "drc.txt", text)
    return all(c.clean for c in checks)


def cli(args) -> int:
    return 0 if all([check_block(kit, b) for kit, _, _, b in blocks(args)]) else 1
