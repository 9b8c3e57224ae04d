"""LVS of the built block against a netlist written from the same sizing record; a short report
goes to reports/<kit>/<topology>/lvs.txt."""
from .drc import write_report
from .kit import load_kit
from .layout import Check, backend, build
from .netlist import load_record


def report(kit_name: str, topology: str, c: Check) -> str:
    lines = [f"LVS  {kit_name} / {topology}", "",
             f"{c.tool}: {'MATCH' if c.clean else 'MISMATCH'}  ({c.seconds:.1f} s)"]
    for what, n in sorted(c.counts.items()):
        lines.append(f"    {what:30s} {n}")
    if c.detail:
        lines.append(f"    {c.detail}")
    lines += ["", f"verdict: {'PASS' if c.clean else 'FAIL'}", ""]
    return "\n".join(lines)


def cli(args) -> int:
    bad = 0
    for k in args.kits:
        kit = load_kit(k)
        for t in args.topologies:
            rec = load_record(kit, t)
            b = build(kit, t, rec=rec)
            c = backend(kit).lvs(kit, b, rec)
            text = report(k, t, c)
            print(text)
            write_report(k, t, "lvs.txt", text)
            bad += not c.clean
    return 1 if bad else 0
