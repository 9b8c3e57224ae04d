"""Kit descriptions (kits/<kit>.yaml): device models, library lines, corners, layers, tools."""
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import ALL_KITS, ROOT, ZapError
from .yamlio import load_yaml, need

ROLES = ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass
class Kit:
    name: str
    path: Path
    data: dict
    bases: tuple = ()             # the kit files this one inherits from, nearest first

    @property
    def sources(self) -> list[Path]:
        """Every file the kit's data comes from (its own, then what it inherits): what a stamp or
        flow hash of the kit must cover."""
        return [self.path, *self.bases]

    def __getitem__(self, key):
        return self.data[key]

    @property
    def pdk(self) -> Path:
        return pdk_root() / self.data["pdk"]

    @property
    def vddl(self) -> float:
        return float(self.data["supplies"]["vddl"])

    @property
    def vddh(self) -> float:
        return float(self.data["supplies"]["vddh"])

    def device(self, role: str) -> dict:
        return self.data["devices"][role]

    def allowed(self, role: str, quantity: str) -> tuple[float, float]:
        """(documented figure, allowed volts) of a device role for 'gate' or 'junction' stress:
        a nominal figure allows the kit's operating tolerance on top, a maximum allows nothing."""
        r = self.data.get("ratings")
        if not r:
            raise ZapError(f"{self.path}: missing field 'ratings' (device voltage ratings for the stress row)")
        v, kind = r[role][quantity]
        return float(v), float(v) * (1 + float(r["tolerance"])) if kind == "nominal" else float(v)

    def has_rating(self, role: str, quantity: str) -> bool:
        return quantity in ((self.data.get("ratings") or {}).get(role) or {})

    def env(self) -> dict:
        """Environment for the kit's tools: the shell's PDK may name the other kit."""
        e = dict(os.environ)
        e.update({"PDK_ROOT": str(pdk_root()), **self.data.get("env", {})})
        e.setdefault("OMP_NUM_THREADS", "1")
        return e

    def lib_lines(self, corner: str, mismatch: bool = False) -> list[str]:
        sp = self.data["spice"]
        try:
            section = sp["corners"][corner]
        except KeyError:
            raise ZapError(f"{self.path}: field 'spice.corners' has no corner '{corner}'") from None
        base = section
        if mismatch:
            section += sp["mismatch_suffix"]
        # {section}: the library section (with the mismatch suffix); {corner}: the corner alone;
        # {mm}: 1 with mismatch, else 0
        try:
            return [ln.replace("$PDK_ROOT", str(pdk_root())).format(section=section, corner=base, mm=int(mismatch))
                    for ln in sp["lib_lines"]]
        except (KeyError, IndexError) as e:
            raise ZapError(f"{self.path}: field 'spice.lib_lines' uses an unknown placeholder {e}") from None

    def tool_path(self, key: str) -> Path:
        p = self.pdk / need(self.data["tools"], key, self.path, "tools.")
        if not p.exists():
            raise ZapError(f"{self.path}: tools.{key} points at {p}, which does not exist")
        return p

    def require_tools(self, names=None):
        for t in names or self.data["tools"]["need"]:
            if shutil.which(t, path=self.env().get("PATH")) is None:
                raise ZapError(f"{self.path}: tool '{t}' (tools.need) is not on PATH")

    def python(self) -> str:
        """The interpreter the kit's DRC/LVS runners expect (tools.python); a ZapError naming the kit
        file and field when it is not there."""
        from .tools import resolve
        py = need(self.data["tools"], "python", self.path, "tools.", str)
        return resolve(py, self.env(), f"{self.path}: field 'tools.python'")

    def source(self, key: str) -> str:
        """How a tool's missing-executable error names this kit file and field."""
        return f"{self.path}: field 'tools.{key}'"


def _number(d: dict, key: str, path: Path, where: str, positive: bool = True) -> float:
    """A number (int or float, not bool, not a string such as "0.3u"), else a ZapError."""
    v = need(d, key, path, where)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ZapError(f"{path}: field '{where}{key}' should be a number (um / SI units, no suffix), got {v!r}")
    if positive and not v > 0:
        raise ZapError(f"{path}: field '{where}{key}' must be positive, got {v!r}")
    return v


def _layer_pair(v, path: Path, field: str) -> tuple[int, int]:
    if not (isinstance(v, (list, tuple)) and len(v) == 2
            and all(isinstance(x, int) and not isinstance(x, bool) and x >= 0 for x in v)):
        raise ZapError(f"{path}: field '{field}' should be a [layer, datatype] pair of integers, got {v!r}")
    return int(v[0]), int(v[1])


# Fields an operating point may set that its base kit does not have
OWN_FIELDS = ("inherits", "point")
RATING_KINDS = ("nominal", "max")
STRESS = {"gate": ("gs", "gd", "gb"), "junction": ("ds", "db", "sb")}   # what each rating covers
STRESS_OPTIONAL = {"gate_drain": ("gd",)}    # when given, |Vgd| is held to it instead of 'gate'


def _merge(base: dict, over: dict, path: Path, where: str = "") -> dict:
    """base with over's values put in: mappings merge key by key, anything else is replaced. A key
    the base lacks (a typo) or a value of another shape than the base's is refused, naming the field."""
    out = dict(base)
    for k, v in over.items():
        f = f"{where}{k}"
        if not where and k in OWN_FIELDS:
            continue
        if k not in base:
            raise ZapError(f"{path}: field '{f}' is not a field of the inherited kit (an override may only "
                           "change what the base kit has)")
        b = base[k]
        if isinstance(b, dict):
            if not isinstance(v, dict):
                raise ZapError(f"{path}: field '{f}' overrides a mapping with {v!r} (malformed override: "
                               "give the keys to change)")
            out[k] = _merge(b, v, path, f + ".")
        elif isinstance(b, list) and not isinstance(v, list):
            raise ZapError(f"{path}: field '{f}' overrides a list with {v!r} (malformed override)")
        elif isinstance(b, (int, float)) and not isinstance(b, bool) and (
                isinstance(v, bool) or not isinstance(v, (int, float))):
            raise ZapError(f"{path}: field '{f}' overrides a number with {v!r} (malformed override)")
        else:
            out[k] = v
    return out


def _resolve(path: Path, seen: tuple = ()) -> tuple[dict, tuple]:
    """A kit file's data with its `inherits:` chain merged in; (data, the inherited files)."""
    d = load_yaml(path)
    base = d.get("inherits")
    if base is None:
        return d, ()
    if not isinstance(base, str) or not base:
        raise ZapError(f"{path}: field 'inherits' should name a kit file in kits/, got {base!r}")
    bpath = ROOT / "kits" / f"{base}.yaml"          # a base is always a kit file of kits/
    if not bpath.is_file():
        raise ZapError(f"{path}: field 'inherits' names kit '{base}', but {bpath} does not exist")
    if bpath.resolve() in seen or bpath.resolve() == path.resolve():
        raise ZapError(f"{path}: field 'inherits' makes a loop ('{base}' inherits back)")
    bd, chain = _resolve(bpath, seen + (path.resolve(),))
    return _merge(bd, d, path), (bpath, *chain)


def _ratings(d: dict, path: Path) -> None:
    """ratings: {source, tolerance, reason, <role>: {gate: [V, kind], junction: [V, kind]}}"""
    r = d.get("ratings")
    if r is None:
        return
    if not isinstance(r, dict):
        raise ZapError(f"{path}: field 'ratings' should be a mapping")
    need(r, "source", path, "ratings.", str)
    tol = _number(r, "tolerance", path, "ratings.", positive=False)
    if not 0 <= tol < 0.5:
        raise ZapError(f"{path}: field 'ratings.tolerance' should be a fraction in [0, 0.5), got {tol!r}")
    need(r, "reason", path, "ratings.", str)
    for role in ROLES:
        dev = need(r, role, path, "ratings.", dict)
        for q in STRESS:
            need(dev, q, path, f"ratings.{role}.", list)
        for q in dev:
            v = dev[q]
            if q not in STRESS and q not in STRESS_OPTIONAL:
                raise ZapError(f"{path}: field 'ratings.{role}.{q}' is not a rating "
                               f"({', '.join(list(STRESS) + list(STRESS_OPTIONAL))})")
            if (not isinstance(v, list) or len(v) != 2 or isinstance(v[0], bool) or not isinstance(v[0], (int, float))
                    or not v[0] > 0 or v[1] not in RATING_KINDS):
                raise ZapError(f"{path}: field 'ratings.{role}.{q}' should be [volts, nominal|max], got {v!r}")


def load_kit(name: str, path: Path | None = None) -> Kit:
    if name not in ALL_KITS:
        raise ZapError(f"unknown kit '{name}' (known: {', '.join(ALL_KITS)})")
    path = Path(path or ROOT / "kits" / f"{name}.yaml")
    d, bases = _resolve(path)
    if d.get("name") != name:
        raise ZapError(f"{path}: field 'name' is {d.get('name')!r}, expected '{name}' (an operating point "
                       "sets its own name)")
    for key in ("name", "pdk", "supplies", "spice", "devices", "metals", "strap_metal", "layers",
                "markers", "tools"):
        need(d, key, path, "")
    need(d, "supplies", path, "", dict)
    for key in ("vddl", "vddh"):
        _number(d["supplies"], key, path, "supplies.")
    sp = need(d, "spice", path, "", dict)
    for key in ("lib_lines", "corners", "mismatch_suffix", "unit", "fingers", "mc_reseed"):
        need(sp, key, path, "spice.")
    need(sp, "lib_lines", path, "spice.", list)
    need(sp, "corners", path, "spice.", dict)
    if sp.get("junctions"):
        _number(sp, "diff_ext", path, "spice.")
    need(d, "devices", path, "", dict)
    for role in ROLES:
        dev = need(d["devices"], role, path, "devices.", dict)
        need(dev, "model", path, f"devices.{role}.", str)
        need(dev, "body", path, f"devices.{role}.")
        for key in ("lmin", "wmin", "wfmax"):
            _number(dev, key, path, f"devices.{role}.")
        if "grid" in dev:
            _number(dev, "grid", path, f"devices.{role}.")
        if dev.get("narrow") is not None:
            nar = need(dev, "narrow", path, f"devices.{role}.", dict)
            for key in ("below", "grid"):
                _number(nar, key, path, f"devices.{role}.narrow.")
        if dev["wmin"] > dev["wfmax"]:
            raise ZapError(f"{path}: field 'devices.{role}.wmin' ({dev['wmin']}) exceeds wfmax ({dev['wfmax']})")
    for m, md in need(d, "metals", path, "", dict).items():
        if not isinstance(md, dict):
            raise ZapError(f"{path}: field 'metals.{m}' should be a mapping")
        for key in ("rs", "t", "jmax", "wmin"):
            _number(md, key, path, f"metals.{m}.")
        _layer_pair(need(md, "gds", path, f"metals.{m}."), path, f"metals.{m}.gds")
    if d["strap_metal"] not in d["metals"]:
        raise ZapError(f"{path}: field 'strap_metal' names '{d['strap_metal']}', not in 'metals'")
    for lname, v in need(d, "layers", path, "", dict).items():
        _layer_pair(v, path, f"layers.{lname}")
    for term, v in need(d, "markers", path, "", dict).items():
        layer, _dt = _layer_pair(v, path, f"markers.{term}")
        if layer < 201:
            raise ZapError(f"{path}: field 'markers.{term}' is layer {layer}; terminal markers use 201 and up")
    tools = need(d, "tools", path, "", dict)
    need(tools, "need", path, "tools.", list)
    _ratings(d, path)
    return Kit(name, path, d, bases)
