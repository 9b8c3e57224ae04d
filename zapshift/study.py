"""The whole study, in flow order, for every kit and topology:
hand analysis -> stackup check -> benches against the spec -> layout -> DRC -> LVS,
then the ranking table and the area-versus-delay plot (reports/study.md, reports/study.png).

A block that fails a step is marked FAIL in the ranking with the step's message; the study goes on
with the other blocks and exits non-zero at the end."""
import json
import math
import time
from dataclasses import dataclass, field

from . import ROOT, ZapError, build_dir
from .kit import load_kit


@dataclass
class BlockResult:
    kit: str
    topology: str
    sim: dict | None = None
    areas: dict | None = None
    drc_clean: bool | None = None
    lvs_clean: bool | None = None
    errors: list = field(default_factory=list)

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
        res = sim.simulate(kit, topology, ci=corners == "ci", mc_runs=mc, quiet=quiet)
        print(sim.table(res))
        sim.write_json(res, build_dir(kit.name, topology) / "sim.json")
        b.sim = sim.to_json(res)
        rdir = ROOT / "reports" / kit.name / topology
        rdir.mkdir(parents=True, exist_ok=True)
        (rdir / "sim.txt").write_text(f"corners: {corners}, Monte Carlo: {mc} runs\n\n{sim.table(res)}\n")
        sim.plot_waves(kit, res, build_dir(kit.name, topology) / "sim", rdir / "sim.png")
    except ZapError as e:
        b.errors.append(f"sim: {e}")
    try:
        rec = load_record(kit, topology)
        built = build(kit, topology, rec=rec)
        b.areas = built.areas
        b.drc_clean = drc.check_block(kit, built)
        b.lvs_clean = lvs.check_block(kit, built, rec)
        print(f"layout: block {built.areas['block']:.1f} um^2, DRC {'clean' if b.drc_clean else 'FAIL'}, "
              f"LVS {'match' if b.lvs_clean else 'FAIL'}")
    except (ZapError, ModuleNotFoundError) as e:
        b.errors.append(f"layout/DRC/LVS: {e}")
    return b


def ranking(blocks: list[BlockResult]) -> str:
    def key(b):
        return (not b.ok, b.areas["block"] if b.areas else math.inf)

    def f(v, nd=3):
        return "n/a" if v is None else f"{v:.{nd}g}"

    lines = ["# zapshift study: ranking", "",
             "Written by `make study` from this run's measurements. Rank = smallest drawn block area "
             "among blocks that pass every spec row (simulation at the study's corners and Monte "
             "Carlo, drawn areas), DRC and LVS.", "",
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
    errs = [f"- {b.kit}/{b.topology}: {e}" for b in blocks for e in b.errors]
    if errs:
        lines += ["", "## Step failures", ""] + errs
    lines += ["", "![area versus delay](study.png)", ""]
    return "\n".join(lines)


def plot(blocks: list[BlockResult], out) -> None:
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
    fig.savefig(out, dpi=90)
    plt.close(fig)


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
    text = ranking(blocks)
    out = ROOT / "reports" / "study.md"
    out.write_text(text)
    plot(blocks, ROOT / "reports" / "study.png")
    (build_dir("study") / "study.json").write_text(json.dumps([b.__dict__ for b in blocks], indent=1, default=str))
    print("\n" + text)
    print(f"\nstudy done in {(time.monotonic() - t0) / 60:.1f} min; wrote {out.relative_to(ROOT)}")
    return 0 if all(b.ok for b in blocks) else 1
