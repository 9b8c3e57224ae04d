"""Datasheet of one block on one kit: datasheet/<kit>.md and its pictures in datasheet/<kit>/.

    datasheet(kit, topology, pex_result, views) -> Path

Every figure comes from a run: the spec table from the `zapshift.pex.PexResult` handed in
(schematic and extracted views through the spec's benches), the Monte Carlo histograms from that
run's own sample logs (cross-checked against its statistics), the areas from the built layout, the
Liberty figures from the views' characterisation (`zapshift.views.Views`). The pictures are drawn
headless: the schematic by xschem from views/<kit>/<topology>.sch, the layout by KLayout.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import ROOT, ZapError, plotting
from .kit import Kit

DATASHEETS = ROOT / "datasheet"
PIN_TEXT = {"IN": "logic input, VDDL domain", "OUT": "driver output, VDDH domain (sized for the spec's load)",
            "VDDL": "low-side supply", "VDDH": "high-side supply", "VSS": "ground (both domains)"}


def _f(v, nd=3) -> str:
    if v is None:
        return "n/a"
    if isinstance(v, str):
        return v
    if isinstance(v, float) and not math.isfinite(v):
        return "stuck"
    return f"{v:.{nd}g}"


def _pct(x) -> str:
    return "" if x is None else f"{100 * x:.0f} %"


# ------------------------------------------------------------------------------------ pictures
def layout_png(kit: Kit, gds: Path, cell: str, out: Path, width: int = 1400) -> Path:
    """The block's GDS drawn headless by KLayout (klayout.lay.LayoutView.save_image), in the kit's
    layer colours (kits/<kit>.yaml views.lyp)."""
    import klayout.db as kdb
    import klayout.lay as klay
    lv = klay.LayoutView()
    lv.load_layout(str(gds), True)
    lyp = (kit.data.get("views") or {}).get("lyp")
    if lyp and (kit.pdk / lyp).is_file():
        lv.load_layer_props(str(kit.pdk / lyp), True)
    lv.max_hier()
    cv = lv.active_cellview()
    ly = cv.layout()
    c = ly.cell(cell)
    if c is None:
        raise ZapError(f"{gds}: no cell '{cell}'")
    cv.cell = c
    bb = c.dbbox()
    height = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.zoom_box(kdb.DBox(bb.left, bb.bottom, bb.right, bb.top).enlarged(0.5, 0.5))
    out.parent.mkdir(parents=True, exist_ok=True)
    lv.save_image(str(out), width, height)
    return out


def mc_samples(kit: Kit, p) -> dict[str, list[float]]:
    """Per-sample figures of every Monte Carlo row, read back from the extracted view's run logs
    (the sim step keeps only their statistics), with the plan the run was made from."""
    from . import sim
    from .ngspice import parse_log
    from .spec import load_spec
    spec = load_spec()
    ci = p.corners == "ci"
    jobs, feeds = sim.plan(spec, ci, p.mc)
    form = sim.FORMS["short" if ci else "full"]
    d = Path(p.built.outdir).parent / "sim_extracted"
    by = {j.name: j for j in jobs}
    out = {}
    for rid, fl in feeds.items():
        row = spec.row(rid)
        vals, cache = [], {}
        for name, sfx, use in fl:
            if use != "mc":
                continue
            if name not in cache:
                cache[name] = parse_log(d / f"{name}.cir").values
            v = {**cache[name], "_state": None, "_periods": form["periods"]}
            j = by[name]
            vals.append(sim.figure(row, j.bench, v, kit.vddh * j.corner.vddh_f, sfx))
        if vals:
            out[rid] = vals
    return out


@plotting
def plots(kit: Kit, p, samples: dict, d: Path) -> dict[str, Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    out = {}
    rows = {r.row.id: r for r in p.ext.rows}
    # delay and duty against corner and temperature (every held point of the extracted run)
    want = [rid for rid in ("tpd_worst", "duty") if rid in rows]
    if want:
        fig, axes = plt.subplots(1, len(want), figsize=(5.2 * len(want), 3.6), squeeze=False)
        for ax, rid in zip(axes[0], want):
            rr = rows[rid]
            pts = {}
            for label, v in rr.values.items():
                if v is None or not math.isfinite(v):
                    continue
                proc, temp = label.split("_")[0], float(label.split("_")[1].rstrip("C"))
                supply = label.split("_", 2)[2] if label.count("_") >= 2 else ""
                pts.setdefault(proc, []).append((temp, v, supply))
            for k, (proc, vs) in enumerate(sorted(pts.items())):
                vs.sort()
                ax.plot([t + (k - 2) * 2 for t, _, _ in vs], [v for _, v, _ in vs], "o", label=proc)
                for t, v, s in (vs if len(rr.values) <= 20 else []):
                    ax.annotate(s.replace("_", " "), (t + (k - 2) * 2, v), fontsize=6, xytext=(3, 2),
                                textcoords="offset points")
            ax.axhline(rr.row.limit, color="C3", lw=1, label=f"limit {rr.row.limit:g} {rr.row.unit}")
            ax.set_xlabel("temperature (C)")
            ax.set_ylabel(f"{rr.row.id} ({rr.row.unit})")
            ax.set_title(f"{rr.row.id}, post-extraction, per corner")
            ax.grid(alpha=0.3)
            ax.legend(fontsize=7)
        fig.tight_layout()
        out["corners"] = d / f"{p.topology}_corners.png"
        fig.savefig(out["corners"], dpi=90)
        plt.close(fig)
    # output waveform at typical (the extracted view's typical transient)
    waves = sorted((Path(p.built.outdir).parent / "sim_extracted").glob("transient_*_waves.txt"))
    if waves:
        a = np.loadtxt(waves[0])
        fig, ax = plt.subplots(figsize=(8, 3.2))
        ax.plot(a[:, 0] * 1e9, a[:, 1], label="IN (VDDL domain)")
        ax.plot(a[:, 0] * 1e9, a[:, 3], label="OUT (spec load)")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.set_title(f"{p.topology} on {kit.name}: typical, post-extraction, 50 MHz")
        ax.grid(alpha=0.3)
        ax.legend(loc="right", fontsize=8)
        fig.tight_layout()
        out["wave"] = d / f"{p.topology}_wave.png"
        fig.savefig(out["wave"], dpi=90)
        plt.close(fig)
    # Monte Carlo histograms
    if samples:
        n = len(samples)
        fig, axes = plt.subplots(1, n, figsize=(4.2 * n, 3.2), squeeze=False)
        for ax, (rid, vals) in zip(axes[0], samples.items()):
            rr = rows[rid]
            good = [v for v in vals if v is not None and math.isfinite(v)]
            lo, hi = (min(good), max(good)) if good else (0.0, 1.0)
            if hi - lo <= 1e-6 * max(1.0, abs(hi)):          # every sample alike: one visible bar
                span = 0.01 * max(1.0, abs(hi))
                ax.hist(good, bins=1, range=(lo - span, hi + span), color="C0")
                ax.annotate(f"all {len(good)} samples {hi:.4g}", (0.03, 0.9), xycoords="axes fraction", fontsize=7)
            else:
                ax.hist(good, bins=max(5, min(30, len(good) // 3)), color="C0")
            ax.axvline(rr.row.limit, color="C3", lw=1, label=f"limit {rr.row.limit:g}")
            ax.set_xlabel(f"{rid} ({rr.row.unit})")
            ax.set_title(f"MC {len(vals)} runs @ {rr.mc['corner'] if rr.mc else ''}", fontsize=8)
            ax.legend(fontsize=7)
        fig.tight_layout()
        out["mc"] = d / f"{p.topology}_mc.png"
        fig.savefig(out["mc"], dpi=90)
        plt.close(fig)
    return out


# ------------------------------------------------------------------------------------ tables
def spec_rows(p) -> list[dict]:
    """One entry per spec row: limit, brief, typical and worst post-extraction figures, schematic
    worst, MC statistics, margin relative to the limit."""
    from .pex import corner_verdict
    from .spec import load_spec
    spec = load_spec()
    typ = spec.corners("typical")[0].name
    sch = {r.row.id: r for r in p.sch.rows}
    out = []
    for rr in p.ext.rows:
        r = rr.row
        where, v = rr.worst()
        _, sv = sch[r.id].worst() if r.id in sch else (None, None)
        tv = rr.values.get(typ, rr.info.get(typ))
        margin = None if v is None or not math.isfinite(v) else r.margin(v)
        rel = None if margin is None or not r.limit else margin / abs(r.limit)
        mc = rr.mc or {}
        if mc and mc.get("worst") is not None and r.limit:
            rel = min(rel if rel is not None else math.inf, r.margin(mc["worst"]) / abs(r.limit))
        out.append({"id": r.id, "name": r.name, "unit": r.unit, "limit": r.limit, "brief": r.brief,
                    "kind": r.kind, "typical": tv, "worst": v, "where": where, "schematic": sv,
                    "mc_mean": mc.get("mean"), "mc_sigma": mc.get("sigma"), "mc_worst": mc.get("worst"),
                    "mc_n": mc.get("n"), "yield": mc.get("yield"), "ok": rr.ok, "margin": margin, "rel": rel,
                    "info": None if r.held else corner_verdict(r, v),
                    "hold_at": r.extra.get("hold_at")})
    a = p.built.areas
    for rid, key in (("area_shifter", "shifter"), ("area_driver", "driver")):
        try:
            r = spec.row(rid)
        except ZapError:
            continue
        v = a[key]
        out.append({"id": rid, "name": r.name, "unit": r.unit, "limit": r.limit, "brief": r.brief, "kind": r.kind,
                    "typical": v, "worst": v, "where": "drawn", "schematic": None, "mc_mean": None,
                    "mc_sigma": None, "mc_worst": None, "mc_n": None, "yield": None, "ok": r.passes(v),
                    "margin": r.margin(v), "rel": r.margin(v) / abs(r.limit)})
    return out


def weakest(rows: list[dict], n: int = 3) -> list[dict]:
    """The n held rows with the least relative margin (a row measured as information only at this
    kit point, spec 'hold_at', is not a weak point of the block)."""
    return sorted([r for r in rows if r["rel"] is not None and not r.get("info")], key=lambda r: r["rel"])[:n]


def _verdict(r: dict) -> str:
    return r.get("info") or ("PASS" if r["ok"] else "FAIL")


# ------------------------------------------------------------------------------------ the page
def datasheet(kit: Kit, topology: str, pex_result, views=None, out: Path | None = None) -> Path:
    """Write datasheet/<kit>.md (pictures in datasheet/<kit>/) for `topology` on `kit` from a pex
    run result (zapshift.pex.PexResult of that block: built layout, extracted netlist, schematic and
    extracted SimResults) and its views (zapshift.views.Views; made here from the same result, into
    views/<kit>/, when not given)."""
    from .views import PIN_ROLE, make_views, read_lef, read_liberty, xschem_image
    p = pex_result
    if views is None:
        views = make_views(kit, topology, p.built, p.c_only.text)
    if p.topology != topology or p.kit != kit.name or views.topology != topology:
        raise ZapError(f"datasheet: results are for {p.kit}/{p.topology} and views for {views.topology}, "
                       f"asked for {kit.name}/{topology}")
    md = Path(out or DATASHEETS / f"{kit.name}.md")
    d = md.parent / kit.name
    d.mkdir(parents=True, exist_ok=True)
    rel = lambda f: f"{d.name}/{f.name}"  # noqa: E731
    vrel = lambda f: Path("..") / f.relative_to(ROOT) if f.is_relative_to(ROOT) else f  # noqa: E731
    sch_img = xschem_image(kit, views.files["sch"], d / f"{topology}_schematic.png")
    lay_img = layout_png(kit, p.built.gds, p.built.cell, d / f"{topology}_layout.png")
    samples = mc_samples(kit, p)
    for rr in p.ext.rows:                        # the histograms are the run's own samples
        if rr.mc and rr.row.id in samples:
            good = [v for v in samples[rr.row.id] if v is not None and math.isfinite(v)]
            if len(samples[rr.row.id]) != rr.mc["n"] or (rr.mc["mean"] is not None and good and
                                                         abs(sum(good) / len(good) - rr.mc["mean"]) > 1e-6 * max(1, abs(rr.mc["mean"]))):
                raise ZapError(f"datasheet: Monte Carlo samples read back for {rr.row.id} disagree with the run's statistics")
    figs = plots(kit, p, samples, d)
    rows = spec_rows(p)
    lef = read_lef(views.files["lef"])
    lib = read_liberty(views.files["lib_typical"])
    a = p.built.areas
    vddl, vddh = kit.vddl, kit.vddh
    L = [f"# {topology} level shifter + tapered driver on {kit['title']}", "",
         f"Datasheet written by `python -m zapshift views --kit {kit.name} --topology {topology} "
         f"--corners {p.corners} --mc {p.mc}` from the sizing record `netlists/{kit.name}/{topology}.yaml`. "
         f"Every figure below comes from that run: post-extraction = Magic C-only extraction of the "
         f"built layout through the spec's benches.", "",
         f"**Verdict: {'PASS' if p.ok else 'FAIL'}** against spec/spec.yaml on the extracted block "
         f"({p.corners} corner set, {p.mc}-run Monte Carlo on the rows that ask for it).", "",
         "## Pinout", "", "| pin | direction | LEF use | LEF layer | what |", "|---|---|---|---|---|"]
    for pin in views.manifest["pins"]:
        lp = lef["pins"].get(pin, {})
        layers = sorted({s[0] for s in lp.get("shapes", [])})
        L.append(f"| {pin} | {PIN_ROLE[pin][0]} | {lp.get('use', '?')} | {', '.join(layers)} | {PIN_TEXT.get(pin, '')} |")
    L += ["", f"Supplies: VDDL = {vddl:g} V (low side), VDDH = {vddh:g} V (high side), common VSS. "
          f"OUT follows IN (non-inverting).", "",
          "## Schematic", "", f"![schematic]({rel(sch_img)})", "",
          f"Drawn by xschem from `{vrel(views.files['sch'])}` (kit device symbols); symbol `{vrel(views.files['sym'])}`.", "",
          "## Layout", "", f"![layout]({rel(lay_img)})", "",
          "| part | drawn area (um^2) |", "|---|---|",
          f"| shifter | {a['shifter']:.1f} |", f"| driver | {a['driver']:.1f} |", f"| block | {a['block']:.1f} |"]
    if "utilisation" in p.built.extra:
        L.append(f"| utilisation | {100 * p.built.extra['utilisation']:.0f} % |")
    L += ["", f"Boundary {lef['size'][0]:.3f} x {lef['size'][1]:.3f} um (LEF SIZE; the top cell's bounding box).", "",
          "## Spec table", "",
          "Typical and worst corner are post-extraction; 'schematic worst' is the same benches on the "
          f"record's netlist ({p.sch_scope}). Margin is the distance to the limit at the worst point (or the worst MC "
          "sample, if worse), relative to the limit.", "",
          "| row | limit | brief | typical | worst corner (post-extraction) | schematic worst | MC mean | MC sigma | margin | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        brief = r["brief"] if isinstance(r["brief"], (int, float)) else "(text)"
        L.append(f"| {r['id']} | {r['limit']:g} {r['unit']} | {brief} | {_f(r['typical'])} | "
                 f"{_f(r['worst'])} ({r['where']}) | {_f(r['schematic'])} | {_f(r['mc_mean'])} | "
                 f"{_f(r['mc_sigma'])} | {_pct(r['rel'])} | {_verdict(r)} |")
    L += ["", "## Plots", ""]
    for key, cap in (("corners", "Delay and duty distortion per corner, against temperature (post-extraction)"),
                     ("wave", "Output waveform at typical (post-extraction)"),
                     ("mc", "Monte Carlo (mismatch) histograms, post-extraction")):
        if key in figs:
            L += [f"{cap}:", "", f"![{key}]({rel(figs[key])})", ""]
    # timing views
    L += ["## Timing and power views (post-extraction)", "",
          f"Liberty NLDM over input slew {', '.join(f'{v:g}' for v in lib['index_1'])} ns x load "
          f"{', '.join(f'{v:g}' for v in lib['index_2'])} pF.", "",
          "| corner | file | cell_rise / cell_fall at " + f"{views.manifest['verilog_delay_ns']['slew_ns']:g} ns, "
          f"{views.manifest['verilog_delay_ns']['load_pf']:g} pF (ns) | leakage IN low / high (nW) | IN cap (fF) |",
          "|---|---|---|---|---|"]
    from .views import bilinear
    for label, ch in views.chars:
        s, c = views.manifest["verilog_delay_ns"]["slew_ns"], views.manifest["verilog_delay_ns"]["load_pf"]
        L.append(f"| {label} {ch.corner.name} | `{views.files['lib_' + label].name}` | "
                 f"{bilinear(ch.slews, ch.loads, ch.tables['cell_rise'], s, c):.3f} / "
                 f"{bilinear(ch.slews, ch.loads, ch.tables['cell_fall'], s, c):.3f} | "
                 f"{ch.leakage['lo']:.3g} / {ch.leakage['hi']:.3g} | {1e3 * (ch.cin_rise + ch.cin_fall) / 2:.1f} |")
    L += ["", f"Verilog model `{vrel(views.files['v'])}`: TPLH {views.tplh:.3f} ns, TPHL {views.tphl:.3f} ns "
          "(typical); OUT is x while a supply is off. Testbench: " f"`{vrel(views.files['tb'])}` (Icarus Verilog).", "",
          "## How to use it", "", "SPICE (the sized schematic netlist, or the extracted one for sign-off):", "",
          "```spice", f".include netlists/{kit.name}/{topology}.spice",
          f"X1 in out vddl vddh vss {topology}", "```", "",
          "xschem: put `views/" + kit.name + "` on XSCHEM_LIBRARY_PATH (with the kit's xschemrc) and place "
          f"`{topology}.sym`.", "", "Verilog:", "", "```verilog",
          f"{topology} u_ls (.IN(in_lv), .OUT(out_hv), .VDDL(vddl), .VDDH(vddh), .VSS(vss));", "```", "",
          f"Place and route: `{vrel(views.files['lef'])}` (abstract) with `{vrel(views.files['lib_typical'])}` "
          "(and the corner libraries beside it).", "",
          "## Known weak points", "",
          "The rows with the least margin (post-extraction, worst corner or worst Monte Carlo sample):", ""]
    for r in weakest(rows):
        L.append(f"- **{r['id']}** ({r['name']}): {_f(r['worst'])} {r['unit']} at {r['where']} against "
                 f"{r['limit']:g} ({100 * r['rel']:.0f} % margin)"
                 + (f"; Monte Carlo worst {_f(r['mc_worst'])}, yield {100 * r['yield']:.0f} %" if r["mc_n"] else "") + ".")
    for r in (r for r in rows if r.get("info")):
        L.append(f"- Information only at this operating point: **{r['id']}** ({r['name']}) reads "
                 f"{_f(r['worst'])} {r['unit']} at {r['where']} against {r['limit']:g}; the spec holds it at "
                 f"{', '.join(r.get('hold_at') or [])} only (its reason in spec/spec.yaml).")
    fails = [r for r in rows if not r["ok"]]
    if fails:
        L.append("")
        L.append("Failing rows: " + ", ".join(r["id"] for r in fails) + ".")
    if p.corners == "ci":
        L += ["", "Corner coverage: the CI subset (typical and the extremes); the full set is run by "
              "`--corners full`."]
    L.append("")
    md.write_text("\n".join(L))
    return md
