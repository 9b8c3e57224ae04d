"""The whole study, in flow order, for every kit and topology:
hand analysis -> stackup check -> benches against the spec -> layout -> DRC -> LVS,
then the ranking table and the area-versus-delay plot (reports/study.md, reports/study.png).

A block that fails a step is marked FAIL in the ranking with the step's message; the study goes on
with the other blocks and exits non-zero at the end. The DRC and LVS columns are read back from the
blocks' stamped reports: a report whose stamp does not match the GDS/record/kit it should describe
(stale), or that is missing or FAILED, is never counted as clean.

Only the whole study (both kits, every topology, full corners) writes reports/study.md; a narrowed
run writes its ranking under build/study/<scope>/ and says so."""
import io
import json
import math
import time
from dataclasses import dataclass, field

from . import KITS, ROOT, TOPOLOGIES, ZapError, build_root, reports_dir
from .kit import load_kit
from .report import stamp, write_report


@dataclass
class BlockResult:
    kit: str
    topology: str
    sim: dict | None = None
    areas: dict | None = None
    drc_clean: bool | None = None
    lvs_clean: bool | None = None
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def figure(self, rid: str):
        if not self.sim:
            return None
        for r in self.sim["rows"]:
            if r["id"] == rid:
                return r["measured"]
        return None

    @property
    def ok(self) -> bool:
        area_ok = bool(self.areas) and self.areas["shifter"] <= self._limit("area_shifter") \
            and self.areas["driver"] <= self._limit("area_driver")
        return bool(self.sim and self.sim["pass"]) and area_ok and bool(self.drc_clean) \
            and bool(self.lvs_clean) and not self.errors

    @staticmethod
    def _limit(rid: str) -> float:
        from .spec import load_spec
        return load_spec().row(rid).limit


def _step(n: int, total: int, what: str) -> None:
    print(f"\n[{n}/{total}] {what}", flush=True)


def run_block(kit, topology: str, corners: str, mc: int, quiet: bool) -> BlockResult:
    from . import drc, lvs, sim
    from .layout import build
    from .netlist import load_record
    b = BlockResult(kit.name, topology)
    try:
        rec = load_record(kit, topology)
        res = sim.simulate(kit, topology, rec=rec, ci=corners == "ci", mc_runs=mc, quiet=quiet)
        print(sim.table(res))
        b.sim = sim.to_json(res)
        sim.write_sim_report(kit, res, rec, f"corners: {corners}, Monte Carlo: {mc} runs")
    except ZapError as e:
        b.errors.append(f"sim: {e}")
    built = rec = None
    try:
        rec = load_record(kit, topology)
        built = build(kit, topology, rec=rec)
        b.areas = built.areas
    except (ZapError, ModuleNotFoundError) as e:
        b.errors.append(f"layout: {e}")
    if built is not None:
        for name, step, run in (("drc.txt", "DRC", lambda: drc.check_block(kit, built, rec)),
                                ("lvs.txt", "LVS", lambda: lvs.check_block(kit, built, rec))):
            try:
                run()
            except ZapError as e:
                b.errors.append(f"{step}: {e}")
            # the ranking believes the stamped report on disk, never the run's return value alone
            v, why = drc.read_verdict(kit, built, rec, name)
            clean = v == "PASS"
            if name == "drc.txt":
                b.drc_clean = clean
            else:
                b.lvs_clean = clean
            if v not in ("PASS", "FAIL"):
                b.notes.append(f"{step} report {v.lower()}: {why}")
        print(f"layout: block {built.areas['block']:.1f} um^2, DRC {'clean' if b.drc_clean else 'FAIL'}, "
              f"LVS {'match' if b.lvs_clean else 'FAIL'}")
    return b


def ranking(blocks: list[BlockResult], scope: str | None = None) -> str:
    def key(b):
        return (not b.ok, b.areas["block"] if b.areas else math.inf)

    def f(v, nd=3):
        return "n/a" if v is None else f"{v:.{nd}g}"

    lines = ["# zapshift study: ranking", "",
             "Written by `make study` from this run's measurements. Rank = smallest drawn block area "
             "among blocks that pass every spec row (simulation at the study's corners and Monte "
             "Carlo, drawn areas), DRC and LVS."
             + (f" **Narrowed run ({scope}): not the whole study.**" if scope else ""), "",
             "| rank | kit | topology | block um^2 | shifter um^2 | driver um^2 | tpd typ ns | tpd worst ns "
             "| trf ns | duty % | energy pJ | I static nA | sim | DRC | LVS | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for kit in sorted({b.kit for b in blocks}):
        for i, b in enumerate(sorted((b for b in blocks if b.kit == kit), key=key), 1):
            a = b.areas or {}
            yn = lambda v, t, fl: "-" if v is None else (t if v else fl)  # noqa: E731
            lines.append(
                f"| {i if b.ok else '-'} | {b.kit} | {b.topology} | {f(a.get('block'), 4)} | {f(a.get('shifter'), 4)} "
                f"| {f(a.get('driver'), 4)} | {f(b.figure('tpd_typ'))} | {f(b.figure('tpd_worst'))} "
                f"| {f(b.figure('trf'))} | {f(b.figure('duty'))} | {f(b.figure('energy'))} "
                f"| {f(b.figure('istatic'))} | {yn(b.sim and b.sim['pass'], 'PASS', 'FAIL')} "
                f"| {yn(b.drc_clean, 'clean', 'FAIL')} | {yn(b.lvs_clean, 'match', 'FAIL')} "
                f"| {'PASS' if b.ok else 'FAIL'} |")
    errs = [f"- {b.kit}/{b.topology}: {e}" for b in blocks for e in b.errors + b.notes]
    if errs:
        lines += ["", "## Step failures", ""] + errs
    lines += ["", "![area versus delay](study.png)", ""]
    return "\n".join(lines)


def plot(blocks: list[BlockResult]) -> bytes:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.5, 4))
    marks = {"cross_coupled": "o", "wilson": "s", "split_input": "^"}
    for b in blocks:
        if not b.areas or b.figure("tpd_typ") is None:
            continue
        ax.scatter(b.figure("tpd_typ"), b.areas["block"], marker=marks[b.topology],
                   color="C0" if b.kit == "sg13g2" else "C1", facecolors="none" if not b.ok else None,
                   label=f"{b.kit} {b.topology}{'' if b.ok else ' (fails)'}")
    ax.set_xlabel("propagation delay, typical (ns)")
    ax.set_ylabel("drawn block area (um^2)")
    ax.set_title("Area versus delay (each point one sized block)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, dpi=90, format="png")
    plt.close(fig)
    return buf.getvalue()


def narrowed(args, corners: str) -> str | None:
    """None for the whole study; else what narrowed it."""
    parts = []
    if set(args.kits) != set(KITS):
        parts.append("kit " + ", ".join(args.kits))
    if set(args.topologies) != set(TOPOLOGIES):
        parts.append("topology " + ", ".join(args.topologies))
    if corners != "full":
        parts.append(f"corners {corners}")
    return "; ".join(parts) or None


def study_inputs(kits, topologies) -> dict:
    from .netlist import record_path
    from .spec import SPEC_FILE
    ins = {"spec": SPEC_FILE}
    for k in kits:
        ins[f"kit:{k}"] = ROOT / "kits" / f"{k}.yaml"
        for t in topologies:
            ins[f"record:{k}/{t}"] = record_path(k, t)
    return ins


def cli(args) -> int:
    from . import hand, stackup
    corners = args.corners or "full"
    mc = 40 if args.mc is None else args.mc
    total = len(args.kits) * (2 + len(args.topologies))
    n = 0
    t0 = time.monotonic()
    blocks = []
    for k in args.kits:
        kit = load_kit(k)
        n += 1
        _step(n, total, f"hand analysis, {k}")
        hand.main(k, quiet=args.quiet)
        n += 1
        _step(n, total, f"stackup XML and Rs agreement with Magic, {k}")
        rows = stackup.check(kit, stackup.write_stackup(kit))
        stackup.print_table(kit, stackup.stackup_path(kit), rows)
        for t in args.topologies:
            n += 1
            _step(n, total, f"{k} / {t}: benches ({corners} corners, {mc}-run Monte Carlo), layout, DRC, LVS")
            blocks.append(run_block(kit, t, corners, mc, args.quiet))
    scope = narrowed(args, corners)
    text = ranking(blocks, scope)
    if scope:
        folder = build_root() / "study" / scope_folder(args, corners)
    else:
        folder = reports_dir()
    out = folder / "study.md"
    ok = all(b.ok for b in blocks)
    st = stamp(study_inputs(args.kits, args.topologies), tools=["ngspice"], status="PASS" if ok else "FAIL",
               scope=scope or f"whole study: corners {corners}, Monte Carlo {mc} runs")
    write_report(out, text, st, extra_files={
        folder / "study.png": plot(blocks),
        (build_root() / "study" / (scope_folder(args, corners) if scope else "") / "study.json"):
            json.dumps([b.__dict__ for b in blocks], indent=1, default=str).encode()})
    print("\n" + text)
    print(f"\nstudy done in {(time.monotonic() - t0) / 60:.1f} min; wrote {out}")
    if scope:
        print(f"narrowed run ({scope}): ranking written under build/, not to reports/study.md "
              "(only the whole study writes that)")
    return 0 if ok else 1


def scope_folder(args, corners: str) -> str:
    return "_".join(["+".join(args.kits), "+".join(args.topologies), corners])
