"""Hand analysis as code: first-order design of the shifter and driver from measured device data.

Every device figure used here comes from small ngspice runs on the kit (templates/hand/):
contention currents at every process corner and temperature, off-state leakage, typical I-V
curves at full gate drive and switched capacitances. The analysis then gives the contention ratio,
the driver's last stage, taper and stage count, the output strap width, energy, static current and
a footprint estimate, and writes reports/milestone1.md against spec/spec.yaml.
"""
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import KITS, ROOT, build_dir
from .kit import Kit, load_kit
from .netlist import render
from .ngspice import prepare_dir, require_ok, run
from .spec import Spec, load_spec

# Design choices of the hand analysis (stated, not measured)
C_LOAD = 2e-12          # F, the brief's load
W_UNIT = 4.0            # um, width of the characterised devices (one finger)
MARGIN_CONTENTION = 1.5  # pull-down oversize for mismatch (3 sigma) and model error
TRF_TARGET = 0.7e-9     # s, last stage sized for this step-input 10-90 % edge (30 % left for a real input edge)
F_OPT = 4.0             # logical-effort stage effort
FIRST_STAGE_N = 1.0     # um, first driver stage NMOS (the shifter node sees this)
STRAP_LENGTH = 20.0     # um, driver output to the block's output terminal
IR_DROP = 0.02          # fraction of VDDH allowed across the strap at peak current
SC_FRACTION = 0.10      # short-circuit energy as a fraction of the internal switching energy


@dataclass
class DeviceData:
    corners: dict = field(default_factory=dict)   # (process, temp) -> {ipd, ipu, ipd_nom, ipu_nom, leak_*}
    iv: dict = field(default_factory=dict)        # role -> (v, i) per um at full gate drive, tt 27 C
    cg: dict = field(default_factory=dict)        # role -> switched gate capacitance, F/um
    cd: dict = field(default_factory=dict)        # role -> switched drain capacitance, F/um


def _lmin(kit: Kit) -> dict:
    return {r: kit.device(r)["lmin"] for r in ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")}


def chosen_pullup(kit: Kit) -> dict:
    """The cross-coupled PMOS the contention ratio is worked for: narrow, 2 x minimum length."""
    d = kit.device("hv_pmos")
    return {"w": 2 * d["wmin"], "l": 2 * d["lmin"]}


def measure(kit: Kit, spec: Spec, quiet: bool = False) -> DeviceData:
    """Run the characterisation decks: one per process corner, plus typical curves and caps."""
    d = prepare_dir(kit, build_dir(kit.name) / "hand")
    vddh_max = kit.vddh * max(f for _, f in spec.supply.values())
    vl_f = spec.sets["low_vddl"].get("vddl_factor", 0.8)
    temps = [int(t) for t in spec.sets["all"]["temperature"]]
    ctx = dict(wu=W_UNIT, lmin=_lmin(kit), pu=chosen_pullup(kit), vddh=kit.vddh)
    leak_v = {r: 1.1 * (kit.vddl if r.startswith("lv") else kit.vddh) for r in _lmin(kit)}
    decks = []
    for p in spec.sets["all"]["process"]:
        lo = spec.supply["low"]
        for tag, vg, vh in (("", vl_f * kit.vddl, vddh_max), ("_nom", kit.vddl, kit.vddh),
                            ("_low", lo[0] * kit.vddl, lo[1] * kit.vddh)):
            deck = d / f"devchar_{p}{tag}.cir"
            render(kit, "hand/devchar.cir.j2", deck, corner=p, vmid=vh / 2, vg_pd=vg, vddh_max=vh,
                   temps=temps, leak=leak_v, **ctx)
            decks.append(deck)
    curves = d / "devcurves.cir"
    render(kit, "hand/devcurves.cir.j2", curves, corner="tt", **ctx)
    res = require_ok(run(kit, decks + [curves], label=f"hand {kit.name}: device data", quiet=quiet))
    dd = DeviceData()
    for deck, r in zip(decks, res):
        _, p, *tag = deck.stem.split("_")
        sfx = "_" + tag[0] if tag else ""          # '' = contention supplies, _nom, _low
        for t in temps:
            c = dd.corners.setdefault((p, t), {})
            c["ipd" + sfx] = abs(r[f"ipd@{t}"]) / W_UNIT
            c["ipu" + sfx] = abs(r[f"ipu@{t}"])                  # the chosen pull-up, whole device
            c["ion" + sfx] = 0.5 * (abs(r[f"ion_n@{t}"]) + abs(r[f"ion_p@{t}"])) / W_UNIT
            if not sfx:
                for role in leak_v:
                    c[f"leak_{role}"] = abs(r[f"leak_{role}@{t}"]) / W_UNIT
    rc = res[-1]
    for role in ("hv_nmos", "hv_pmos"):
        a = np.loadtxt(d / f"iv_{role}.txt")
        v, i = a[:, 0], np.abs(a[:, 1]) / W_UNIT
        if role == "hv_pmos":
            v = kit.vddh - v                                    # source-drain voltage
        order = np.argsort(v)
        dd.iv[role] = (v[order], i[order])
    tag = {"hv_nmos": "n", "hv_pmos": "p"}
    for role, s in tag.items():
        dd.cg[role] = abs(rc[f"qg{s}"]) / kit.vddh / W_UNIT
        dd.cd[role] = abs(rc[f"qd{s}"]) / kit.vddh / W_UNIT
    return dd


# ---------------------------------------------------------------- contention
def contention(kit: Kit, dd: DeviceData) -> dict:
    """Cross-coupled pair at 0.8 x VDDL: the HV pull-down must out-sink the fully-on HV pull-up
    with the node at VDDH/2. Worst corner = smallest I_pd(per um) / I_pu(chosen)."""
    worst = min(dd.corners.items(), key=lambda kv: kv[1]["ipd"] / kv[1]["ipu"])
    (p, t), c = worst
    pu = chosen_pullup(kit)
    w_min = c["ipu"] / c["ipd"]                         # um of pull-down at minimum L
    ln = kit.device("hv_nmos")["lmin"]
    ratio = (w_min / ln) / (pu["w"] / pu["l"])          # (W/L)_pd / (W/L)_pu
    return {"corner": f"{p} {t} C", "ipd_per_um": c["ipd"], "ipu": c["ipu"], "pu_w": pu["w"], "pu_l": pu["l"],
            "wl_ratio_min": ratio, "w_pd_min": w_min, "margin": MARGIN_CONTENTION,
            "w_pd": w_min * MARGIN_CONTENTION}


# ---------------------------------------------------------------- driver
def _edge_integral(dd: DeviceData, role: str, vdd: float) -> float:
    """A = integral of dV / I(V) per um over the 90 %..10 % swing (s*um/F): t = C * A / W."""
    v, i = dd.iv[role]
    vs = np.linspace(0.1 * vdd, 0.9 * vdd, 200)
    return float(np.trapezoid(1.0 / np.interp(vs, v, i), vs))


def _isat(dd: DeviceData, role: str, vdd: float) -> float:
    v, i = dd.iv[role]
    return float(np.interp(vdd, v, i))


def driver(kit: Kit, dd: DeviceData, c_load: float = C_LOAD, trf: float = TRF_TARGET) -> dict:
    vdd = kit.vddh
    a_n, a_p = _edge_integral(dd, "hv_nmos", vdd), _edge_integral(dd, "hv_pmos", vdd)
    cd_n, cd_p = dd.cd["hv_nmos"], dd.cd["hv_pmos"]
    beta = a_p / a_n                                     # Wp/Wn for equal edges
    cd_stage = cd_n + beta * cd_p                        # drain cap per um of stage NMOS
    # t = (C_L + cd_stage * Wn) * A_n / Wn  ->  Wn = C_L * A_n / (t - cd_stage * A_n)
    if trf <= cd_stage * a_n:
        raise ValueError("edge target below the self-loaded limit of the output stage")
    wn_last = c_load * a_n / (trf - cd_stage * a_n)
    cg = dd.cg["hv_nmos"] + beta * dd.cg["hv_pmos"]      # input cap per um of stage NMOS
    ratio = wn_last / FIRST_STAGE_N
    n_gain = max(1, round(math.log(ratio) / math.log(F_OPT)))
    options = {n: _chain(kit, dd, n, wn_last, beta, c_load) for n in (max(1, n_gain - 1), n_gain, n_gain + 1)}
    best = options[n_gain]
    t_rise = (c_load + cd_stage * wn_last) * a_p / (beta * wn_last)
    t_fall = (c_load + cd_stage * wn_last) * a_n / wn_last
    return {"beta": beta, "wn_last": wn_last, "wp_last": beta * wn_last, "cg_per_um": cg,
            "cd_per_um": cd_stage, "c_in_first": cg * FIRST_STAGE_N, "stages": n_gain + 1,
            "taper": best["taper"], "widths": best["widths"], "t_rise": t_rise, "t_fall": t_fall,
            "t_delay": best["delay"], "e_internal": best["e_internal"], "options": options}


def _chain(kit: Kit, dd: DeviceData, n_gain: int, wn_last: float, beta: float, c_load: float) -> dict:
    """Stage widths, first-order delay (C * VDD/2 / I_sat per stage) and internal energy."""
    vdd = kit.vddh
    taper = (wn_last / FIRST_STAGE_N) ** (1 / n_gain)
    widths = [FIRST_STAGE_N * taper ** k for k in range(n_gain + 1)]
    cg = dd.cg["hv_nmos"] + beta * dd.cg["hv_pmos"]
    cd = dd.cd["hv_nmos"] + beta * dd.cd["hv_pmos"]
    i_per_um = 0.5 * (_isat(dd, "hv_nmos", vdd) + beta * _isat(dd, "hv_pmos", vdd))  # mean of both edges, per um Wn
    delay = 0.0
    for k, w in enumerate(widths):
        c_next = c_load if k == len(widths) - 1 else cg * widths[k + 1]
        delay += (c_next + cd * w) * (vdd / 2) / (i_per_um * w)
    e_int = sum((cg + cd) * w for w in widths) * vdd ** 2
    return {"taper": taper, "widths": widths, "delay": delay, "e_internal": e_int}


# ---------------------------------------------------------------- strap
def strap(kit: Kit, c_load: float = C_LOAD, t_edge: float = 1e-9) -> dict:
    """Output strap width from peak charging current I = C dV/dt at the 1 ns edge: the wider of
    the current-density width (kit J limit) and the IR-drop width over STRAP_LENGTH."""
    from .stackup import sheet_resistance   # the stackup XML, or the kit's figures until it exists
    metal = kit["strap_metal"]
    rs, source = sheet_resistance(kit, metal)
    i_pk = c_load * 0.8 * kit.vddh / t_edge
    w_j = i_pk * 1e3 / kit["metals"][metal]["jmax"]
    w_ir = i_pk * rs * STRAP_LENGTH / (IR_DROP * kit.vddh)
    w = max(w_j, w_ir, kit["metals"][metal]["wmin"])
    return {"metal": metal, "rs": rs, "rs_source": source, "i_peak": i_pk, "w_j": w_j, "w_ir": w_ir,
            "width": w, "i_avg_50MHz": c_load * kit.vddh * 50e6,
            "r_strap": rs * STRAP_LENGTH / w}


# ---------------------------------------------------------------- block estimates
def first_cut(kit: Kit, con: dict, drv: dict) -> dict:
    """First-cut cross-coupled block sizes, um (the sizing record's starting point)."""
    lvn, lvp = kit.device("lv_nmos"), kit.device("lv_pmos")
    return {"inv_n": 2 * lvn["wmin"], "inv_p": 4 * lvp["wmin"], "pd": con["w_pd"], "pu": con["pu_w"],
            "pu_l": con["pu_l"], "driver_n": drv["widths"], "driver_p": [drv["beta"] * w for w in drv["widths"]]}


def static_current(kit: Kit, dd: DeviceData, fc: dict, temp: int = 27) -> dict:
    """Off-state leakage of the first cut in either input state, worst process corner at temp."""
    worst = {}
    for (p, t), c in dd.corners.items():
        if t != temp:
            continue
        lk = lambda role, w: c[f"leak_{role}"] * w  # noqa: E731
        # cross-coupled shifter: in each state one pull-down, one pull-up, one LV device is off
        shifter = lk("hv_nmos", fc["pd"]) + lk("hv_pmos", fc["pu"]) + max(lk("lv_nmos", fc["inv_n"]),
                                                                          lk("lv_pmos", fc["inv_p"]))
        states = []
        for first_off in ("n", "p"):
            tot = 0.0
            for k, (wn, wp) in enumerate(zip(fc["driver_n"], fc["driver_p"])):
                off_n = (k % 2 == 0) == (first_off == "n")
                tot += lk("hv_nmos", wn) if off_n else lk("hv_pmos", wp)
            states.append(shifter + tot)
        worst[p] = max(states)
    p = max(worst, key=worst.get)
    return {"corner": f"{p} {temp} C", "i_static": worst[p], "by_corner": worst}


def energy(kit: Kit, dd: DeviceData, con: dict, drv: dict, fc: dict) -> dict:
    vh, vl = kit.vddh, kit.vddl
    e_load = C_LOAD * vh ** 2
    c_x = (dd.cd["hv_nmos"] * fc["pd"] + dd.cd["hv_pmos"] * fc["pu"] + dd.cg["hv_pmos"] * fc["pu"])
    e_shift = 2 * c_x * vh ** 2 + drv["c_in_first"] * vh ** 2 + 2 * dd.cg["hv_nmos"] * fc["pd"] * vl ** 2
    e_sc = SC_FRACTION * (drv["e_internal"] + e_shift)
    return {"e_load": e_load, "e_driver": drv["e_internal"], "e_shifter": e_shift, "e_sc": e_sc,
            "total": e_load + drv["e_internal"] + e_shift + e_sc}


def area_estimate(kit: Kit, fc: dict) -> dict:
    m = kit["area_model"]

    def box(w, l, kind):
        wfmax = min(kit.device(f"{kind}_nmos")["wfmax"], 5.0)
        nf = max(1, math.ceil(w / wfmax))
        return (w / nf + 2 * m["ext"]) * (nf * (l + m["sd"][kind]) + m["sd"][kind])

    ln = {r: kit.device(r)["lmin"] for r in ("lv_nmos", "hv_nmos", "hv_pmos")}
    dev_sh = (box(fc["inv_n"], ln["lv_nmos"], "lv") + box(fc["inv_p"], ln["lv_nmos"], "lv")
              + 2 * box(fc["pd"], ln["hv_nmos"], "hv") + 2 * box(fc["pu"], fc["pu_l"], "hv"))
    dev_dr = sum(box(wn, ln["hv_nmos"], "hv") + box(wp, ln["hv_pmos"], "hv")
                 for wn, wp in zip(fc["driver_n"], fc["driver_p"]))

    def region(dev, wells):
        core = dev * m["route"]
        side = math.sqrt(core) + 2 * m["ring"] + wells * m["well_gap"]
        return side * side

    return {"shifter": region(dev_sh, 2), "driver": region(dev_dr, 1), "dev_shifter": dev_sh, "dev_driver": dev_dr}


@dataclass
class Analysis:
    kit: Kit
    dd: DeviceData
    con: dict
    drv: dict
    strap: dict
    fc: dict
    stat: dict
    energy: dict
    area: dict

    def predictions(self) -> dict:
        """Predicted figure per spec row id, in the row's unit."""
        tpd = self.drv["t_delay"] + self.shifter_delay()
        return {"tpd_typ": tpd * 1e9, "trf": max(self.drv["t_rise"], self.drv["t_fall"]) * 1e9,
                "istatic": self.stat["i_static"] * 1e9, "energy": self.energy["total"] * 1e12,
                "area_shifter": self.area["shifter"], "area_driver": self.area["driver"],
                "toggle_lowvddl": 100.0 if self.con["w_pd"] >= self.con["w_pd_min"] else 0.0,
                "tpd_worst": self.worst_delay()[0] * 1e9, "duty": None, "startup": None}

    def shifter_delay(self, corner=("tt", 27), sfx: str = "_nom") -> float:
        """Node X falls on I_pd - I_pu, then the other side rises on I_pu."""
        c = self.dd.corners[corner]
        c_x = (self.dd.cd["hv_nmos"] * self.fc["pd"] + self.dd.cd["hv_pmos"] * self.fc["pu"]
               + self.dd.cg["hv_pmos"] * self.fc["pu"] + self.drv["c_in_first"])
        i_fall = c["ipd" + sfx] * self.fc["pd"] - c["ipu" + sfx]
        if i_fall <= 0:
            return math.inf
        return c_x * (self.kit.vddh / 2) / i_fall + c_x * (self.kit.vddh / 2) / c["ipu" + sfx]

    def worst_delay(self) -> tuple[float, str]:
        """Block delay at the low supplies, every process corner and temperature: the driver's
        typical delay scaled by the on-current ratio, plus the shifter at that corner."""
        typ = self.dd.corners[("tt", 27)]["ion_nom"]
        delays = {k: self.drv["t_delay"] * typ / c["ion_low"] + self.shifter_delay(k, "_low")
                  for k, c in self.dd.corners.items()}
        k = max(delays, key=delays.get)
        return delays[k], f"{k[0]} {k[1]} C"


def analyse(kit: Kit, spec: Spec, quiet: bool = False) -> Analysis:
    dd = measure(kit, spec, quiet=quiet)
    con = contention(kit, dd)
    drv = driver(kit, dd)
    fc = first_cut(kit, con, drv)
    return Analysis(kit, dd, con, drv, strap(kit), fc, static_current(kit, dd, fc),
                    energy(kit, dd, con, drv, fc), area_estimate(kit, fc))


# ---------------------------------------------------------------- reporting
def table(a: Analysis) -> str:
    c, d, s, e = a.con, a.drv, a.strap, a.energy
    lines = [
        f"Hand analysis, {a.kit['title']}  (VDDL {a.kit.vddl} V -> VDDH {a.kit.vddh} V, {C_LOAD * 1e12:g} pF)",
        "",
        "Contention (cross-coupled, VDDL x 0.8, node at VDDH/2)",
        f"  worst corner                     {c['corner']}",
        f"  pull-down current per um         {c['ipd_per_um'] * 1e6:8.2f} uA/um",
        f"  chosen pull-up W/L               {c['pu_w']:.2f}/{c['pu_l']:.2f} um, {c['ipu'] * 1e6:.2f} uA",
        f"  min (W/L)pd / (W/L)pu            {c['wl_ratio_min']:8.2f}",
        f"  min pull-down W (L min)          {c['w_pd_min']:8.2f} um   x margin {c['margin']} -> {c['w_pd']:.2f} um",
        "",
        "Tapered driver (typical, step-input edge target "
        f"{TRF_TARGET * 1e9:.2f} ns, stage effort {F_OPT:g})",
        f"  Wp/Wn for equal edges            {d['beta']:8.2f}",
        f"  last stage Wn / Wp               {d['wn_last']:8.1f} / {d['wp_last']:.1f} um",
        f"  stages, taper                    {d['stages']:8d}, {d['taper']:.2f}",
        f"  stage Wn (um)                    {', '.join(f'{w:.1f}' for w in d['widths'])}",
        f"  predicted rise / fall 10-90 %    {d['t_rise'] * 1e9:8.3f} / {d['t_fall'] * 1e9:.3f} ns",
        f"  predicted delay driver / block   {d['t_delay'] * 1e9:8.3f} / {(d['t_delay'] + a.shifter_delay()) * 1e9:.3f} ns",
        f"  predicted worst-corner block     {a.worst_delay()[0] * 1e9:8.3f} ns ({a.worst_delay()[1]}, low supplies)",
        "  stages  taper  delay(ns)  internal E (pJ)",
    ]
    for n, o in d["options"].items():
        lines.append(f"  {n + 1:6d}  {o['taper']:5.2f}  {o['delay'] * 1e9:9.3f}  {o['e_internal'] * 1e12:8.2f}")
    lines += [
        "",
        f"Output strap ({s['metal']}, Rs {s['rs'] * 1e3:.1f} mOhm/sq from {s['rs_source']})",
        f"  peak current C dV/dt             {s['i_peak'] * 1e3:8.2f} mA  (average at 50 MHz {s['i_avg_50MHz'] * 1e3:.2f} mA)",
        f"  width for J limit / IR drop      {s['w_j']:8.2f} / {s['w_ir']:.2f} um",
        f"  strap width                      {s['width']:8.2f} um ({STRAP_LENGTH:g} um long, {s['r_strap']:.3f} Ohm)",
        "",
        "Energy per cycle (typical)",
        f"  load C V^2 / driver / shifter / short-circuit  {e['e_load'] * 1e12:.2f} / {e['e_driver'] * 1e12:.2f}"
        f" / {e['e_shifter'] * 1e12:.2f} / {e['e_sc'] * 1e12:.2f} pJ",
        f"  total                            {e['total'] * 1e12:8.2f} pJ",
        "",
        f"Static current (first cut, worst process at 27 C, rails x 1.1)  {a.stat['i_static'] * 1e9:.2f} nA ({a.stat['corner']})",
        f"Footprint estimate: shifter {a.area['shifter']:.0f} um^2, driver {a.area['driver']:.0f} um^2",
    ]
    return "\n".join(lines)


def _fmt(v) -> str:
    if v is None:
        return "-"
    return f"{v:.3g}" if isinstance(v, float) else str(v)


def milestone(spec: Spec, results: dict) -> str:
    kits = list(results)
    preds = {k: results[k]["predictions"] for k in kits}
    out = ["# Milestone 1: spec table against hand analysis", "",
           "Generated by `python -m zapshift hand` from measured device data (ngspice, both kits). "
           "Limits are frozen from here on: `limit` may differ from the brief only where `revised` "
           "gives the reason, and never changes again.", "",
           "| row | unit | brief | limit | " + " | ".join(f"{k} predicted" for k in kits) + " | verdict |",
           "|---|---|---|---|" + "---|" * len(kits) + "---|"]
    notes = []
    for r in spec.rows:
        ps = [preds[k].get(r.id) for k in kits]
        if r.kind == "fact":
            verdict = "CONFIRM"
        elif r.revised:
            verdict = "REVISE"
            notes.append(f"- **{r.id}**: {r.revised}")
        elif any(p is None for p in ps):
            verdict = "CONFIRM (measured only)"
        else:
            verdict = "CONFIRM" if all(r.passes(p) for p in ps) else "CONFIRM, AT RISK"
        out.append(f"| {r.id} | {r.unit} | {_fmt(r.brief)} | {_fmt(r.limit)} | "
                   + " | ".join(_fmt(p) for p in ps) + f" | {verdict} |")
    out += ["", "Predictions are first-order: delay and edges from measured I-V curves and switched "
            "capacitances, energy from switched capacitance plus a stated short-circuit fraction, "
            "static current from measured off-state leakage of the first-cut sizes, area from a "
            "footprint model (kits/*.yaml `area_model`); duty distortion and start-up have no "
            "hand figure and are held against simulation only. The worst-corner delay is the "
            "typical driver delay scaled by the measured on-current ratio at each corner (low "
            "supplies), plus the shifter's contention delay at that corner.", ""]
    if notes:
        out += ["## Revisions", ""] + notes + [""]
    for k in kits:
        out += [f"## {results[k]['title']}", "", "```", results[k]["table"], "```", ""]
    return "\n".join(out)


def summary(a: Analysis) -> dict:
    return {"title": a.kit["title"], "predictions": a.predictions(), "table": table(a),
            "contention": a.con, "strap": a.strap, "first_cut": a.fc,
            "driver": {k: v for k, v in a.drv.items() if k != "options"}}


def main(kit: str, quiet: bool = False) -> dict:
    """Analyse one kit, print its table, and regenerate reports/milestone1.md for both kits
    (the other kit's figures come from its last run in build/, or are measured now)."""
    spec = load_spec()
    results = {}
    for k in (kit, *[x for x in KITS if x != kit and kit in KITS]):
        cache = build_dir(k) / "hand.json"
        if k == kit or not cache.exists():
            s = summary(analyse(load_kit(k), spec, quiet=quiet))
            write_json(cache, s)
        else:
            s = json.loads(cache.read_text())
        results[k] = s
    print(results[kit]["table"])
    if kit in KITS:          # an operating point (POINTS) is analysed, not put in the milestone-1 record
        write_milestone(spec, {k: results[k] for k in KITS})
    return results[kit]


def write_json(path: Path, data) -> None:
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, default=float))
    tmp.replace(path)


def write_milestone(spec: Spec, results: dict, path: Path = ROOT / "reports" / "milestone1.md") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(milestone(spec, results))
    tmp.replace(path)
    print(f"wrote {path.relative_to(ROOT)}")
    return path


def cli(args) -> int:
    for k in args.kits:
        main(k, quiet=args.quiet)
    return 0
