"""LVS of the built block against a netlist written from the same sizing record; a short report
goes to reports/<kit>/<topology>/lvs.txt, stamped like drc.txt (a tool failure rewrites it marked
FAILED)."""
from . import ZapError
from .drc import mark_failed, write_report
from .layout import Built, Check, backend, blocks


def report(kit_name: str, topology: str, c: Check) -> str:
    lines = [f"LVS  {kit_name} / {topology}", "",
             f"{c.tool}: {'MATCH' if c.clean else 'MISMATCH'}  ({c.seconds:.1f} s)"]
    for what, n in sorted(c.counts.items()):
        lines.append(f"    {what:30s} {n}")
    if c.detail:
        lines.append(f"    {c.detail}")
    lines += ["", f"verdict: {'PASS' if c.clean else 'FAIL'}", ""]
    return "\n".join(lines)


def check_block(kit, built: Built, rec: dict) -> bool:
    """LVS of a built block against its record, report written and printed; True on a match."""
    try:
        c = backend(kit).lvs(kit, built, rec)
    except ZapError as e:
        mark_failed(kit, built, rec, "lvs.txt", "LVS", e)
        raise
    text = report(kit.name, built.topology, c)
    print(text)
    write_report(kit, built, rec, "lvs.txt", text, "PASS" if c.clean else "FAIL")
    return c.clean


def cli(args) -> int:
    return 0 if all([check_block(kit, b, rec) for kit, _, rec, b in blocks(args)]) else 1
