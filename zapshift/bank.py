"""A four-channel bank sharing one guard ring (next release, part 2):

    python -m zapshift bank --kit K [--topology T]      (default: the kit's winner, reports/summary.json)

layout (the kit backend's build_bank: four channels of the block's record in one cell, the LV
islands inside ONE closed guard ring, the HV devices in one shared region, markers per channel on
GDS 201+) -> the kit's full DRC deck + the guard-ring rule -> LVS against the bank netlist
(templates/blocks/bank.spice.j2) -> Magic extraction (C only; RC for the shared-rail benches) ->
every spec row per channel at the CI corners on the extracted bank (the other channels held low,
their outputs loaded) -> crosstalk: one channel toggling at 50 MHz with its neighbours held high and
held low (the quiet outputs' glitch <= 10 % of VDDH; the toggling channel's duty and delay against
the table) and all four switching together (the worst channel's tpd and duty against the table),
both on the RC extraction, so the shared rails' IR drop is in them. Writes reports/<kit>/bank.md
with the area against 4 x the single block and a layout picture.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, TOPOLOGIES, ZapError, build_dir, reports_dir
from .kit import Kit, load_kit
from .netlist import BLOCK_PINS, load_record, render, render_block

SHARED = ["VDDL", "VDDH", "VSS"]
GLITCH_LIMIT = 10.0            # % of VDDH, the crosstalk limit for a quiet output
PERIODS = 3


def own_pins(topology: str) -> list[str]:
    return [p for p in BLOCK_PINS[topology] if p not in SHARED]


def flat_schematic(kit: Kit, rec: dict, channels: int, pins: list[str]) -> str:
    """The bank's transistors, flattened: channel k's devices with its own pins (IN -> INk, ...),
    internal nets suffixed _k, rails shared (what the extraction is compared against)."""
    topo = rec["topology"]
    own = own_pins(topo)
    lines = [f".subckt bank_{topo} {' '.join(pins)}"]
    for k in range(channels):
        for ln in render_block(kit, rec).splitlines():
            f = ln.split()
            if not f or not f[0].startswith("X"):
                continue
            nets = [(f"{n}{k}" if n in own else n if n in SHARED else f"{n}_{k}") for n in f[1:5]]
            lines.append(" ".join([f"{f[0]}_{k}", *nets, *f[5:]]))
    return "\n".join(lines + [".ends"]) + "\n"


def channel_wrapper(topology: str, bank_subckt: str, pins: list[str], k: int, channels: int, cload: str) -> str:
    """Channel k of the bank as a block with the block's pins (for the spec benches): the other
    channels' inputs held low (enables high), their outputs loaded like channel k's."""
    own = own_pins(topology)
    block_pins = BLOCK_PINS[topology]
    conn = []
    for p in pins:
        m = re.match(r"^([A-Z]+)(\d+)$", p)
        if p in SHARED:
            conn.append(p)
        elif m and int(m.group(2)) == k:
            conn.append(m.group(1))
        elif m and m.group(1) == "OUT":
            conn.append(f"out_{m.group(2)}")
        elif m and m.group(1) == "EN":
            conn.append("VDDL")
        else:
            conn.append("VSS")
    lines = [f"* channel {k} of the bank, the other channels held low and loaded",
             f".subckt {topology} {' '.join(block_pins)}", f"XB {' '.join(conn)} {bank_subckt}"]
    lines += [f"CL_{j} out_{j} VSS {cload}" for j in range(channels) if j != k]
    lines.append(f".ends {topology}")
    assert set(own) <= set(block_pins)
    return "\n".join(lines) + "\n"


@dataclass
class BankResult:
    kit: str
    topology: str
    built: object
    area: dict
    drc: list
    lvs: object
    agreement: object
    channels: dict = field(default_factory=dict)        # k -> sim.SimResult (extracted, C only)
    xtalk: list = field(default_factory=list)            # one dict per crosstalk run
    seconds: float = 0.0

    @property
    def rows_ok(self) -> bool:
        return all(r.ok for r in self.channels.values())

    @property
    def xtalk_ok(self) -> bool:
        return bool(self.xtalk) and all(x["ok"] for x in self.xtalk)

    @property
    def ok(self) -> bool:
        return (all(c.clean for c in self.drc) and self.lvs.clean and self.agreement.ok and self.rows_ok
                and self.xtalk_ok)


def area_against_single(kit: Kit, rec: dict, bank_built, outdir: Path) -> dict:
    from .layout import build
    s = build(kit, rec["topology"], rec=rec, outdir=outdir / "single")
    n = bank_built.extra.get("channels", 4)
    single = s.areas["block"]
    return {"bank": bank_built.areas["block"], "single": single, "n_single": n * single,
            "saved": n * single - bank_built.areas["block"], "ratio": bank_built.areas["block"] / (n * single),
            "channels": n}


def crosstalk(kit: Kit, topology: str, ext_text: str, pins: list[str], subckt: str, channels: int,
              corners: list, outdir: Path, jobs: int | None = None, quiet: bool = True) -> list[dict]:
    """Crosstalk runs at each corner: every channel toggling alone with the others held low, then
    held high, and all channels toggling together."""
    from .ngspice import prepare_dir, run
    from .spec import load_spec
    spec = load_spec()
    d = prepare_dir(kit, outdir)
    for old in d.glob("*.log"):
        old.unlink()
    block = d / "bank.spice"
    block.write_text(ext_text)
    enable = any(p.startswith("EN") for p in pins)
    cases = [(f"ch{k}_quiet_{lvl}", [k], lvl) for k in range(channels) for lvl in ("lo", "hi")]
    cases.append(("all", list(range(channels)), "lo"))
    jobsl, decks = [], []
    for c in corners:
        vddl, vddh = kit.vddl * c.vddl_f, kit.vddh * c.vddh_f
        for name, tog, lvl in cases:
            n = f"xtalk_{c.name}_{name}".replace(".", "p").replace("-", "m")
            deck = d / f"{n}.cir"
            title = ("all channels toggling together" if len(tog) > 1 else
                     f"channel {tog[0]} toggling, the others held {'high' if lvl == 'hi' else 'low'}")
            render(kit, "benches/crosstalk.cir.j2", deck, topology=topology, channels=channels, title=title,
                   quiet_level=lvl, toggling=tog, enable=enable, corner=c, vddl=vddl, vddh=vddh, name=n,
                   block=block, cload=f"{spec.row('load').limit:g}p", bank_pins=[("0" if p == "VSS" else p.lower()) for p in pins],
                   subckt=subckt, view="extracted (RC)", periods=PERIODS, tstep="20p")
            decks.append(deck)
            jobsl.append((c, name, tog, lvl, vddh))
    res = run(kit, decks, jobs=jobs, label=f"crosstalk {kit.name}/{topology}", quiet=quiet)
    out = []
    duty_lim = spec.row("duty").limit
    for (c, name, tog, lvl, vddh), r in zip(jobsl, res):
        typical = c.process == "tt" and c.temp == 27 and c.supply == "nom"
        tpd_lim = spec.row("tpd_typ" if typical else "tpd_worst").limit
        x = {"corner": c.name, "case": name, "toggling": tog, "quiet_level": lvl, "ok": r.ok,
             "error": r.error, "glitch_pct": None, "tpd_ns": None, "duty_pct": None}
        if r.ok:
            v = r.values
            try:
                tp = [v[f"tpd_{e}{k}_c{cy}"] for k in tog for e in ("lh", "hl") for cy in range(2, PERIODS + 1)]
                du = [abs(v[f"thi_out{k}_c{cy}"] - v[f"thi_in{k}_c{cy}"]) / 20e-9 * 100 for k in tog
                      for cy in range(2, PERIODS + 1)]
                x["tpd_ns"], x["duty_pct"] = max(tp) * 1e9, max(du)
                q = [k for k in range(len(pins)) if k not in tog and f"qmax{k}" in v]
                if q:
                    g = [(v[f"qmax{k}"] if lvl == "lo" else vddh - v[f"qmin{k}"]) / vddh * 100 for k in q]
                    x["glitch_pct"] = max(g)
            except (KeyError, TypeError):
                x["ok"], x["error"] = False, "a figure was not measured (no output edge?)"
        if x["ok"]:
            x["ok"] = (x["tpd_ns"] <= tpd_lim and x["duty_pct"] <= duty_lim
                       and (x["glitch_pct"] is None or x["glitch_pct"] <= GLITCH_LIMIT))
        out.append(x)
    return out


def run_bank(kit: Kit, topology: str, quiet: bool = False, jobs: int | None = None) -> BankResult:
    from . import pex, sim
    from .layout import backend, build_bank
    from .spec import load_spec
    t0 = time.monotonic()
    rec = load_record(kit, topology)
    base = build_dir(kit.name, topology) / "bank"
    b = build_bank(kit, topology, rec=rec, outdir=base / "layout")
    pins = list(b.extra["pins"])
    n = int(b.extra.get("channels", 4))
    be = backend(kit)
    drc = be.drc(kit, b)
    lvs = be.lvs(kit, b, rec)
    c = pex.extract(kit, b, "c", base / "pex")
    rc = pex.extract(kit, b, "rc", base / "pex")
    agr = pex.compare(kit, flat_schematic(kit, rec, n, pins), c.text, pins)
    sub = pex.subckt_of(b)
    spec = load_spec()
    cload = f"{spec.row('load').limit:g}p"
    chans = {}
    # every row of the table per channel; the device-stress row (held only at an operating point
    # such as sky130_5v, information elsewhere) is the single block's: it names devices of one block
    bio = sim.block_io(topology, rec)
    rows = [r.id for r in spec.rows if r.bench and r.measure != "stress" and bio.applies(r)]
    if agr.ok:
        for k in range(n):
            chans[k] = sim.simulate(kit, topology, rec=rec, ci=True, mc_runs=0, jobs=jobs, quiet=quiet, rows=rows,
                                    outdir=base / f"sim_ch{k}", view="extracted", waves=False,
                                    block_text=c.text + channel_wrapper(topology, sub, pins, k, n, cload))
    corners = sorted({cc for r in spec.rows if r.id == "tpd_worst" for cc in spec.corners(r.condition, ci=True)},
                     key=lambda cc: cc.name)
    xt = crosstalk(kit, topology, rc.text, pins, sub, n, corners, base / "xtalk", jobs=jobs, quiet=quiet) if agr.ok else []
    area = area_against_single(kit, rec, b, base)
    return BankResult(kit.name, topology, b, area, drc, lvs, agr, chans, xt, time.monotonic() - t0)


def _f(v, nd=3):
    return "n/a" if v is None else ("inf" if isinstance(v, float) and not math.isfinite(v) else f"{v:.{nd}g}")


def report(kit: Kit, r: BankResult, png: str) -> str:
    a = r.area
    L = [f"# Four-channel bank: {r.topology} on {kit.name}", "",
         f"**Verdict: {'PASS' if r.ok else 'FAIL'}** (DRC, guard-ring rule, LVS, every row per channel after "
         "extraction at the CI corners, crosstalk).", "",
         f"![bank layout]({png})", "",
         "## Area", "",
         f"| bank um^2 | single block um^2 | {a['channels']} x single | saved by the shared ring | bank / {a['channels']} x single |",
         "|---|---|---|---|---|",
         f"| {a['bank']:.1f} | {a['single']:.1f} | {a['n_single']:.1f} | {a['saved']:.1f} | {a['ratio']:.3f} |", "",
         "## Sign-off of the bank layout", ""]
    for c in r.drc:
        L.append(f"- {c.tool}: {'CLEAN' if c.clean else 'FAIL'} ({sum(c.counts.values())} errors)")
    L.append(f"- {r.lvs.tool}: {'MATCH' if r.lvs.clean else 'MISMATCH'} ({r.lvs.detail})")
    L.append(f"- Extraction (Magic, C only): {r.agreement.fingers} fingers -> {r.agreement.extracted} devices, "
             f"{'matching' if r.agreement.ok else 'NOT matching'} the flattened bank netlist's {r.agreement.schematic}")
    L += ["", "## Every row per channel (extracted bank, CI corners; the other channels held low and loaded)", "",
          "| row | limit | brief | " + " | ".join(f"channel {k}" for k in r.channels) + " | verdict |",
          "|---|---|---|" + "---|" * len(r.channels) + "---|"]
    if r.channels:
        first = next(iter(r.channels.values()))
        for i, rr in enumerate(first.rows):
            row = rr.row
            vals = [r.channels[k].rows[i].worst()[1] for k in r.channels]
            ok = all(r.channels[k].rows[i].ok for k in r.channels)
            brief = row.brief if isinstance(row.brief, (int, float)) else "(text)"
            L.append(f"| {row.id} | {row.limit:g} {row.unit} | {brief} | " + " | ".join(_f(v) for v in vals)
                     + f" | {'PASS' if ok else 'FAIL'} |")
    L += ["", "## Crosstalk (extracted bank with its rail resistance: Magic RC; each OUT loaded with 2 pF)", "",
          f"Quiet outputs' glitch = largest excursion from their level, limit {GLITCH_LIMIT:g} % of VDDH; the "
          "toggling channel(s) held against the delay (tpd_typ at typical, tpd_worst elsewhere) and duty rows.", "",
          "| corner | case | glitch % VDDH | tpd ns | duty % | verdict |", "|---|---|---|---|---|---|"]
    for x in r.xtalk:
        L.append(f"| {x['corner']} | {x['case']} | {_f(x['glitch_pct'])} | {_f(x['tpd_ns'])} | {_f(x['duty_pct'])} | "
                 f"{'PASS' if x['ok'] else 'FAIL' + (' (' + x['error'] + ')' if x['error'] else '')} |")
    worst = max((x["glitch_pct"] for x in r.xtalk if x["glitch_pct"] is not None), default=None)
    allsw = [x for x in r.xtalk if x["case"] == "all"]
    L += ["", f"Worst quiet-output glitch: **{_f(worst)} % of VDDH**; all four switching together: worst tpd "
          f"{_f(max((x['tpd_ns'] for x in allsw if x['tpd_ns'] is not None), default=None))} ns, worst duty "
          f"{_f(max((x['duty_pct'] for x in allsw if x['duty_pct'] is not None), default=None))} %.", "",
          f"Re-run: `python -m zapshift bank --kit {kit.name} --topology {r.topology}`", ""]
    return "\n".join(L)


def write(kit: Kit, r: BankResult) -> Path:
    from .datasheet import layout_png
    from .report import stamp, write_report
    import json
    rdir = reports_dir() / kit.name
    png = layout_png(kit, r.built.gds, r.built.cell, r.built.outdir / "bank.png")
    ins = {"gds": r.built.gds, "record": json.dumps(load_record(kit, r.topology), sort_keys=True), "kit": kit.path,
           "template:blocks/bank.spice.j2": ROOT / "templates" / "blocks" / "bank.spice.j2",
           "template:benches/crosstalk.cir.j2": ROOT / "templates" / "benches" / "crosstalk.cir.j2"}
    st = stamp(ins, tools=["ngspice", "magic"], status="PASS" if r.ok else "FAIL",
               scope=f"bank of {r.area['channels']} x {r.topology}, CI corners")
    return write_report(rdir / "bank.md", report(kit, r, "bank.png"), st,
                        extra_files={rdir / "bank.png": Path(png).read_bytes()})


def _winner(kit_name: str) -> str | None:
    import json
    p = reports_dir() / "summary.json"
    if p.exists():
        return json.loads(p.read_text()).get("winners", {}).get(kit_name)
    return None


def cli(args) -> int:
    bad = 0
    for k in args.kits:
        kit = load_kit(k)
        t = args.topology or _winner(k)
        if t is None:
            raise ZapError(f"bank {k}: no --topology and no winner in reports/summary.json")
        r = run_bank(kit, t, quiet=args.quiet, jobs=args.jobs)
        out = write(kit, r)
        print(f"{k}: bank of {t}: {'PASS' if r.ok else 'FAIL'}, {r.area['bank']:.1f} um^2 against "
              f"{r.area['n_single']:.1f} for 4 blocks; wrote {out}")
        bad += not r.ok
    return 1 if bad else 0
