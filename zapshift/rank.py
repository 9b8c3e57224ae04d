"""The study's answer: per kit, the three topologies ranked by drawn block area among the signed-off
blocks, the area-versus-delay fronts, and reports/summary.json.

Reads only what earlier steps wrote and stamped: build/<kit>/<topology>/signoff.json (the committed
record's sign-off; missing or stale = not signed off) and reports/<kit>/<topology>/trials.csv (the
optimiser's trials, for the fronts).

    python -m zapshift rank [--kit K]
"""
from __future__ import annotations

import csv
import json
import math
from pathlib import Path

from . import KITS, ROOT, TOPOLOGIES, reports_dir
from .kit import load_kit
from .netlist import load_record
from .signoff import load_summary

MARKS = {"cross_coupled": "o", "wilson": "s", "split_input": "^"}
TARGETS = {"sg13g2": 250.0, "sky130": 350.0}     # issue 10's aims for a signed-off block (um^2)


def blocks(kit_names=KITS, topologies=TOPOLOGIES) -> dict:
    """{(kit, topology): signoff summary or None (not signed off: missing or stale)}"""
    out = {}
    for k in kit_names:
        kit = load_kit(k)
        for t in topologies:
            out[k, t] = load_summary(kit, t, load_record(kit, t))
    return out


def row(s: dict, rid: str, key: str = "extracted"):
    for r in s["rows"]:
        if r["id"] == rid:
            return r.get(key)
    return None


def mc_yield(s: dict) -> float | None:
    ys = [r["mc"]["extracted"]["yield"] for r in s["rows"] if r.get("mc") and r["mc"].get("extracted")]
    return min(ys) if ys else None


def trials(kit: str, topology: str) -> list[dict]:
    p = reports_dir() / kit / topology / "trials.csv"
    if not p.exists():
        return []
    with open(p) as f:
        return list(csv.DictReader(f))


def front(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Non-dominated (delay, area) points, both minimised, by delay."""
    out = []
    for d, a in sorted(points):
        if not out or a < out[-1][1]:
            out.append((d, a))
    return out


def plot_front(kit: str, got: dict, out: Path) -> bytes:
    """Area versus worst-corner delay of every feasible trial (CI corners, extracted), each
    topology's front, and the committed point (full corners, extracted)."""
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for i, t in enumerate(TOPOLOGIES):
        pts = [(float(r["tpd_worst"]), float(r["area_block"])) for r in trials(kit, t)
               if r.get("feasible") == "1" and r.get("tpd_worst") and r.get("area_block")]
        c = f"C{i}"
        if pts:
            ax.scatter(*zip(*pts), s=10, alpha=0.35, color=c, marker=MARKS[t])
            f = front(pts)
            ax.step([p[0] for p in f], [p[1] for p in f], where="post", color=c, lw=1.2, label=f"{t}: front ({len(pts)} feasible trials)")
        s = got.get((kit, t))
        if s:
            ax.scatter([row(s, "tpd_worst")], [s["areas"]["block"]], s=110, color=c, marker=MARKS[t],
                       edgecolor="k", linewidth=1.2, zorder=5,
                       label=f"{t}: committed, {'signed off' if s['signed_off'] else 'NOT signed off'}")
    ax.axhline(TARGETS.get(kit, 0), color="0.5", ls=":", lw=1)
    ax.set_xlabel("worst-corner propagation delay, extracted (ns)")
    ax.set_ylabel("drawn block area (um^2)")
    ax.set_title(f"{kit}: area versus delay\n(trials at the CI corners; committed points at the full set)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90)
    plt.close(fig)
    return buf.getvalue()


def _f(v, nd=3) -> str:
    if v is None:
        return "n/a"
    if isinstance(v, float) and not math.isfinite(v):
        return "inf"
    return f"{v:.{nd}g}"


def ranking(got: dict, kits=KITS) -> str:
    from .spec import load_spec
    spec = load_spec()
    lim_s, lim_d = spec.row("area_shifter").limit, spec.row("area_driver").limit
    L = ["# zapshift study: ranking", "",
         "Rank = smallest drawn block area among the blocks that are **signed off**: every row of "
         "spec/spec.yaml held on the extracted block at the full corner set (40-run Monte Carlo where "
         "the row asks), the kit's full DRC deck clean, LVS matching the simulated netlist, the "
         "guard-ring rule clean. All figures are post-extraction worst cases from each block's "
         "sign-off: build/<kit>/<topology>/signoff.json, or the block's entry in the committed "
         "reports/summary.json while its record and flow hashes hold; a block without a fresh "
         f"sign-off is listed as not signed off. Brief's area limits: shifter {lim_s:g} um^2, driver "
         f"{lim_d:g} um^2.", ""]
    for k in kits:
        L += [f"## {k}", "", f"Front: ![front]({k}/front.png)", "",
              f"| rank | topology | block um^2 | shifter um^2 (<= {lim_s:g}) | driver um^2 (<= {lim_d:g}) | utilisation "
              "| tpd typ ns | tpd worst ns | trf ns | duty % | energy pJ | I static nA | MC yield | DRC | LVS | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        ranked = sorted(TOPOLOGIES, key=lambda t: (not (got.get((k, t)) or {}).get("signed_off"),
                                                   (got.get((k, t)) or {}).get("areas", {}).get("block", math.inf)))
        n = 0
        for t in ranked:
            s = got.get((k, t))
            if not s:
                L.append(f"| - | {t} | | | | | | | | | | | | | | not signed off (no fresh sign-off) |")
                continue
            ok = s["signed_off"]
            n += ok
            a = s["areas"]
            u = s.get("utilisation")
            y = mc_yield(s)
            L.append(f"| {n if ok else '-'} | {t} | {a['block']:.1f} | {a['shifter']:.1f} | {a['driver']:.1f} "
                     f"| {_f(100 * u if u else None, 3)} % | {_f(row(s, 'tpd_typ'))} | {_f(row(s, 'tpd_worst'))} "
                     f"| {_f(row(s, 'trf'))} | {_f(row(s, 'duty'))} | {_f(row(s, 'energy'))} | {_f(row(s, 'istatic'))} "
                     f"| {_f(100 * y if y is not None else None, 3)} % | {'clean' if s['verdicts']['drc'] else 'FAIL'} "
                     f"| {'match' if s['verdicts']['lvs'] else 'FAIL'} | {'PASS' if ok else 'FAIL'} |")
        L.append("")
    return "\n".join(L)


def _variant_line(label: str, s: dict | None, base: dict | None, extra: str = "") -> str:
    if not s:
        return f"| {label} | | | | | | | | not signed off (no fresh sign-off) |"
    a = s["areas"]["block"]
    d = f"{a - base['areas']['block']:+.1f}" if base else "n/a"
    bad = [r["id"] for r in s["rows"] if not r.get("pass", True)]
    return (f"| {label} | {a:.1f} | {d} | {_f(row(s, 'tpd_typ'))} | {_f(row(s, 'tpd_worst'))} | {_f(row(s, 'duty'))} "
            f"| {_f(row(s, 'energy'))} | {'clean' if s['verdicts']['drc'] else 'FAIL'} / {'match' if s['verdicts']['lvs'] else 'FAIL'} "
            f"| {'PASS' if s['signed_off'] else 'FAIL' + (' (' + ', '.join(bad) + ')' if bad else '')}{extra} |")


def invert_cost(kit_name: str, topology: str) -> tuple[float, float] | None:
    """(plain, inverted) drawn block area of the committed record, the inverting option being the
    record's `invert: true` (the driver taps the other shifter node), both drawn by the generator."""
    import tempfile
    from .layout import build
    from .netlist import validate_record
    kit = load_kit(kit_name)
    rec = load_record(kit, topology)
    with tempfile.TemporaryDirectory() as tmp:
        a = build(kit, topology, rec=rec, outdir=Path(tmp) / "plain").areas["block"]
        inv = validate_record(kit, {**rec, "invert": True}, Path("invert option"))
        b = build(kit, topology, rec=inv, outdir=Path(tmp) / "inverted").areas["block"]
    return a, b


def variant_blocks(got: dict, kits=KITS) -> list[tuple[str, str, str, dict | None, dict | None]]:
    """The next release's blocks: each kit winner's enable variant and every topology at each
    operating point (SKY130 5 V), as (kit point, topology, label, fresh sign-off or None, the 3.3 V
    winner it is compared with)."""
    from . import POINTS
    win = winners(got, kits)
    out = []
    for k in kits:
        w = win.get(k)
        if not w:
            continue
        kit = load_kit(k)
        en = f"{w}_en"
        try:
            s = load_summary(kit, en, load_record(kit, en))
        except Exception:          # no record of the variant: listed as not signed off
            s = None
        out.append((k, en, f"{k}/{en}", s, got.get((k, w))))
    for p in POINTS:
        kit = load_kit(p)
        base_kit = kit.bases[0].stem if getattr(kit, "bases", None) else None
        base = got.get((base_kit, win.get(base_kit))) if base_kit else None
        for t in TOPOLOGIES:
            try:
                s = load_summary(kit, t, load_record(kit, t))
            except Exception:
                s = None
            out.append((p, t, f"{p}/{t}", s, base))
    return out


def variants(got: dict, kits=KITS, vb: list | None = None) -> str:
    """The next release beside the 3.3 V blocks: each kit winner's enable variant, its inverting
    option's area cost, and the SKY130 5 V operating point (vb: variant_blocks, when the caller
    has them already)."""
    win = winners(got, kits)
    L = ["## Next release: enable variants, inverting option, 5 V", "",
         "Post-extraction worst cases from the variants' own sign-offs (full corner set, 40-run Monte "
         "Carlo, DRC, LVS); 'vs 3.3 V' is the block area against the kit's winner.", "",
         "| block | block um^2 | vs winner um^2 | tpd typ ns | tpd worst ns | duty % | energy pJ | DRC / LVS | verdict |",
         "|---|---|---|---|---|---|---|---|---|"]
    vb = variant_blocks(got, kits) if vb is None else vb
    for k in kits:
        w = win.get(k)
        if not w:
            continue
        for kp, t, label, s, base in vb:
            if kp == k:
                L.append(_variant_line(label, s, base))
        try:
            a, b = invert_cost(k, w)
            L.append(f"| {k}/{w} with invert: true | {b:.1f} | {b - a:+.1f} (inverting option) | | | | | | drawn only |")
        except Exception as e:      # a layout failure is shown, not hidden
            L.append(f"| {k}/{w} with invert: true | | | | | | | | layout failed: {str(e).splitlines()[0]} |")
    for kp, t, label, s, base in vb:
        if kp not in kits:
            L.append(_variant_line(label, s, base))
    L.append("")
    return "\n".join(L)


def winners(got: dict, kits=KITS) -> dict:
    out = {}
    for k in kits:
        ok = [(s["areas"]["block"], t) for (kk, t), s in got.items() if kk == k and s and s["signed_off"]]
        out[k] = min(ok)[1] if ok else None
    return out


def summary_json(got: dict, var: list | None = None) -> dict:
    """winners, the plain blocks and (whole study) the next release's variants, each the sign-off
    summary with the hashes of its inputs (signoff.load_summary reads them back while fresh)."""
    out = {"winners": winners(got, sorted({k for k, _ in got})),
           "blocks": {f"{k}/{t}": s if s else {"signed_off": False, "note": "no fresh sign-off"}
                      for (k, t), s in sorted(got.items())}}
    if var is not None:
        out["variants"] = {label: s if s else {"signed_off": False, "note": "no fresh sign-off"}
                           for _, _, label, s, _ in var}
    return out


def write(got: dict, whole: bool = True) -> list[Path]:
    """reports/ranking.md, reports/<kit>/front.png, reports/summary.json (stamped, together).
    A narrowed study (whole=False) writes them under build/study/ instead."""
    from .report import stamp, write_report
    from . import build_root
    base = reports_dir() if whole else build_root() / "study"
    kits = sorted({k for k, _ in got})
    files = {base / k / "front.png": plot_front(k, got, base / k / "front.png") for k in kits}
    var = variant_blocks(got, kits) if whole else None
    files[base / "summary.json"] = json.dumps(summary_json(got, var), indent=1, default=str).encode()
    ins = {f"signoff:{k}/{t}": json.dumps(s, sort_keys=True, default=str) if s else "none"
           for (k, t), s in sorted(got.items())}
    ins.update({f"signoff:{label}": json.dumps(s, sort_keys=True, default=str) if s else "none"
                for _, _, label, s, _ in var or []})
    st = stamp(ins, status="PASS" if all(winners(got, kits).values()) else "FAIL",
               scope="whole study" if whole else "narrowed")
    text = ranking(got, kits) + ("\n" + variants(got, kits, var) if whole else "")
    write_report(base / "ranking.md", text, st, extra_files=files)
    return [base / "ranking.md", *files]


def cli(args) -> int:
    got = blocks(args.kits, TOPOLOGIES)
    out = write(got, whole=len(args.kits) == len(KITS))
    print(ranking(got, args.kits))
    print("wrote " + ", ".join(str(p) for p in out))
    return 0 if all(winners(got, args.kits).values()) else 1
