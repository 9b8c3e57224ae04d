"""Netlists: Jinja2 templates of SPICE rendered with kit devices and a sizing record."""
import math
from pathlib import Path

import jinja2

from . import ROOT, TOPOLOGIES, ZapError
from .kit import Kit

TEMPLATES = ROOT / "templates"


def _num(x: float) -> str:
    return f"{x:.4g}"


def _size(x: float) -> str:
    """A device size (um) exactly as the record holds it: on the drawable grid, never rounded to a
    few digits (the netlist that is simulated is the one LVS compares)."""
    return f"{round(x, 6):g}"


def device_line(kit: Kit, name: str, role: str, d: str, g: str, s: str, b: str,
                w: float, l: float, nf: int = 1) -> str:
    """One kit transistor instance. w is total width in um, l in um."""
    dev = kit.device(role)
    sp = kit["spice"]
    u = sp["unit"]
    nf = int(nf)
    if w / nf > dev["wfmax"] + 1e-9 or w / nf < dev["wmin"] - 1e-9 or l < dev["lmin"] - 1e-9:
        raise ZapError(f"device {name} ({dev['model']}): w={w:g}/nf={nf} l={l:g} outside the kit's "
                       f"limits in {kit.path} (devices.{role})")
    line = f"X{name} {d} {g} {s} {b} {dev['model']} w={_size(w)}{u} l={_size(l)}{u} {sp['fingers']}={nf}"
    if sp.get("junctions"):
        e = sp["diff_ext"]
        a, p = w * e, 2 * (w + nf * e)
        line += f" ad={_size(a)} as={_size(a)} pd={_size(p)} ps={_size(p)}"
    return line


def env(kit: Kit, extra_dirs=()) -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader([str(TEMPLATES), *map(str, extra_dirs)]), undefined=jinja2.StrictUndefined,
                           trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    e.globals.update(kit=kit, dev=lambda *a, **k: device_line(kit, *a, **k), num=_num,
                     lib_lines=kit.lib_lines)
    return e


def render(kit: Kit, template: str, out: Path | None = None, extra_dirs=(), **ctx) -> str:
    try:
        text = env(kit, extra_dirs).get_template(template).render(**ctx)
    except jinja2.TemplateError as e:
        raise ZapError(f"{TEMPLATES / template}: {e}") from None
    if out is not None:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return text


# ---------------------------------------------------------------- sizing records
# The shifter's devices per topology and their kit roles; connectivity lives in the templates.
SHIFTER_ROLES = {
    "cross_coupled": {"MNI": "lv_nmos", "MPI": "lv_pmos", "MN1": "hv_nmos", "MN2": "hv_nmos",
                      "MP1": "hv_pmos", "MP2": "hv_pmos"},
    "split_input": {"MNI": "lv_nmos", "MPI": "lv_pmos", "MN1": "hv_nmos", "MN2": "hv_nmos",
                    "MP1": "hv_pmos", "MP2": "hv_pmos", "MP3": "hv_pmos", "MP4": "hv_pmos"},
    "wilson": {"MNI": "lv_nmos", "MPI": "lv_pmos", "MN1": "hv_nmos", "MN2": "hv_nmos", "MN3": "hv_nmos",
               "MP1": "hv_pmos", "MP2": "hv_pmos", "MP3": "hv_pmos", "MP4": "hv_pmos", "MP5": "hv_pmos"},
}
# Enable variants (<topology>_en, pins IN EN OUT VDDL VDDH VSS): the LV input inverter becomes an
# enable gate, A = NAND(IN, EN) and AB = not A (MNI/MPI), driving the same HV shifter
EN_GATE = {"MNA1": "lv_nmos", "MNA2": "lv_nmos", "MPA1": "lv_pmos", "MPA2": "lv_pmos"}
for _t in list(SHIFTER_ROLES):
    SHIFTER_ROLES[f"{_t}_en"] = {**EN_GATE, **SHIFTER_ROLES[_t]}
BLOCK_PINS = {t: (["IN", "EN", "OUT", "VDDL", "VDDH", "VSS"] if t.endswith("_en") else
                  ["IN", "OUT", "VDDL", "VDDH", "VSS"]) for t in SHIFTER_ROLES}
DRIVER_ROLES = {"n": "hv_nmos", "p": "hv_pmos"}
# Devices sized alike (the symmetric halves of a shifter); the optimiser ties them
SHIFTER_PAIRS = {
    "cross_coupled": [["MNI"], ["MPI"], ["MN1", "MN2"], ["MP1", "MP2"]],
    "split_input": [["MNI"], ["MPI"], ["MN1", "MN2"], ["MP1", "MP2"], ["MP3", "MP4"]],
    "wilson": [[n] for n in SHIFTER_ROLES["wilson"]],
    # enable variants: the latch's pull-ups are sized apart, so that with VDDL off it powers up in
    # its IN = 0 state (OUT low); the enable gate's halves are tied
    "cross_coupled_en": [["MNI"], ["MPI"], ["MNA1", "MNA2"], ["MPA1", "MPA2"], ["MN1", "MN2"], ["MP1"], ["MP2"]],
    "split_input_en": [["MNI"], ["MPI"], ["MNA1", "MNA2"], ["MPA1", "MPA2"], ["MN1", "MN2"], ["MP1"], ["MP2"],
                       ["MP3", "MP4"]],
    "wilson_en": [["MNA1", "MNA2"], ["MPA1", "MPA2"]] + [[n] for n in SHIFTER_ROLES["wilson"]],
}
# Pull-downs that must win a fight against a pull-up (group names as in SHIFTER_PAIRS): the
# optimiser sizes them by the contention ratio (W/L)pd / (W/L)pu, the hand analysis' variable
CONTENTION = {
    "cross_coupled": [("MN1_MN2", "MP1_MP2")],
    "split_input": [("MN1_MN2", "MP1_MP2")],
    "wilson": [("MN1", "MP1"), ("MN2", "MP3")],
    "cross_coupled_en": [("MN1_MN2", "MP1"), ("MN1_MN2", "MP2")],
    "split_input_en": [("MN1_MN2", "MP1"), ("MN1_MN2", "MP2")],
    "wilson_en": [("MN1", "MP1"), ("MN2", "MP3")],
}
# Topologies whose template loads the unused shifter node with a copy of the first driver stage
DUMMY_LOAD = {"cross_coupled", "split_input", "cross_coupled_en", "split_input_en"}


def record_path(kit: str, topology: str) -> Path:
    return ROOT / "netlists" / kit / f"{topology}.yaml"


def netlist_path(kit: str, topology: str) -> Path:
    return ROOT / "netlists" / kit / f"{topology}.spice"


def on_grid(x: float, grid: float) -> bool:
    return abs(x / grid - round(x / grid)) < 1e-6


def drawable_wf(dev: dict, wf: float) -> bool:
    """A finger width the kit's device generator draws as given: a multiple of the device grid (and
    of the coarser grid below `narrow.below`, where the generator needs it)."""
    g = float(dev.get("grid", 0.005))
    nar = dev.get("narrow")
    if nar and wf < float(nar["below"]) - 1e-9:
        g = float(nar["grid"])
    return on_grid(wf, g)


def _check_dev(kit: Kit, path: Path, where: str, d, role: str) -> dict:
    if not isinstance(d, dict):
        raise ZapError(f"{path}: field '{where}' should be a mapping {{w, l, nf}}")
    for key in ("w", "l"):
        v = d.get(key)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
            raise ZapError(f"{path}: field '{where}.{key}' should be a positive number (um), got {v!r}")
    nf = d.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ZapError(f"{path}: field '{where}.nf' should be a positive integer, got {nf!r}")
    dev = kit.device(role)
    if d["l"] < dev["lmin"] - 1e-9:
        raise ZapError(f"{path}: field '{where}.l' = {d['l']} below the kit minimum {dev['lmin']} ({role})")
    wf = d["w"] / nf
    if not dev["wmin"] - 1e-9 <= wf <= dev["wfmax"] + 1e-9:
        raise ZapError(f"{path}: field '{where}': w/nf = {wf:.3g} um outside [{dev['wmin']}, {dev['wfmax']}] ({role})")
    g = float(dev.get("grid", 0.005))
    if not on_grid(d["l"], g):
        raise ZapError(f"{path}: field '{where}.l' = {d['l']} is off the kit's {g} um grid ({role})")
    if not drawable_wf(dev, wf):
        raise ZapError(f"{path}: field '{where}': w/nf = {wf:.6g} um is off the drawable grid of {role} "
                       f"({kit.path} devices.{role}.grid/narrow); the layout would draw another width")
    return {"w": float(d["w"]), "l": float(d["l"]), "nf": nf}


def snap_wf(dev: dict, w: float, nf: int) -> float:
    """The largest drawable total width <= w for nf fingers (records are written on the grid)."""
    g = float(dev.get("grid", 0.005))
    wf = math.floor(w / nf / g + 1e-6) * g
    nar = dev.get("narrow")
    if nar and wf < float(nar["below"]) - 1e-9:
        gn = float(nar["grid"])
        wf = math.floor(wf / gn + 1e-6) * gn
    wf = max(wf, float(dev["wmin"]))
    return round(wf * nf, 6)


def devices(rec: dict) -> dict[str, tuple[str, dict]]:
    """Every transistor of the block: name -> (role, {w, l, nf})."""
    out = {n: (SHIFTER_ROLES[rec["topology"]][n], d) for n, d in rec["shifter"].items()}
    for k, st in enumerate(rec["driver"], 1):
        for side, role in DRIVER_ROLES.items():
            out[f"M{side.upper()}D{k}"] = (role, st[side])
    if rec.get("dummy") and rec["topology"] in DUMMY_LOAD:
        out["MNX"] = ("hv_nmos", rec["driver"][0]["n"])
        out["MPX"] = ("hv_pmos", rec["driver"][0]["p"])
    return out


def validate_record(kit: Kit, rec: dict, path: Path) -> dict:
    from .yamlio import need
    topo = need(rec, "topology", path, "", str)
    if topo not in SHIFTER_ROLES:
        raise ZapError(f"{path}: field 'topology' is '{topo}', expected one of {tuple(SHIFTER_ROLES)}")
    if need(rec, "kit", path, "", str) != kit.name:
        raise ZapError(f"{path}: field 'kit' is '{rec['kit']}', this run is for '{kit.name}'")
    sh = need(rec, "shifter", path, "", dict)
    want = SHIFTER_ROLES[topo]
    if set(sh) != set(want):
        raise ZapError(f"{path}: field 'shifter' must list exactly {sorted(want)}, has {sorted(sh)}")
    inv = rec.get("invert", False)
    if not isinstance(inv, bool):
        raise ZapError(f"{path}: field 'invert' should be true or false, got {inv!r}")
    out = {"kit": kit.name, "topology": topo, "source": rec.get("source", "hand"),
           "dummy": bool(rec.get("dummy", False)), "shifter": {}, "driver": []}
    if inv:
        out["invert"] = True
    for name in want:
        out["shifter"][name] = _check_dev(kit, path, f"shifter.{name}", sh[name], want[name])
    stages = need(rec, "driver", path, "", list)
    if not stages:
        raise ZapError(f"{path}: field 'driver' needs at least one stage")
    for k, st in enumerate(stages):
        out["driver"].append({side: _check_dev(kit, path, f"driver[{k}].{side}", (st or {}).get(side), role)
                              for side, role in DRIVER_ROLES.items()})
    return out


def load_record(kit: Kit, topology: str, path: Path | None = None) -> dict:
    from .yamlio import load_yaml
    path = Path(path or record_path(kit.name, topology))
    rec = validate_record(kit, load_yaml(path), path)
    if rec["topology"] != topology:
        raise ZapError(f"{path}: field 'topology' is '{rec['topology']}', expected '{topology}'")
    return rec


def render_block(kit: Kit, rec: dict, out: Path | None = None) -> str:
    return render(kit, f"blocks/{rec['topology']}.spice.j2", out, rec=rec, pins=BLOCK_PINS[rec["topology"]])


def write_record(kit: Kit, rec: dict, note: str = "") -> tuple[Path, Path]:
    """Write netlists/<kit>/<topology>.yaml and the rendered .spice beside it (atomically)."""
    import yaml
    rec = validate_record(kit, rec, record_path(kit.name, rec["topology"]))
    yp, sp = record_path(kit.name, rec["topology"]), netlist_path(kit.name, rec["topology"])
    yp.parent.mkdir(parents=True, exist_ok=True)
    head = (f"# Sizing record: {rec['topology']} on {kit.name}. Units um. Rendered netlist: {sp.name}.\n"
            f"# {note}\n" if note else f"# Sizing record: {rec['topology']} on {kit.name}. Units um.\n")
    text = render_block(kit, rec)
    for p, t in ((yp, head + yaml.safe_dump(rec, sort_keys=False, default_flow_style=None)), (sp, text)):
        tmp = p.with_suffix(".tmp")
        tmp.write_text(t)
        tmp.replace(p)
    return yp, sp
