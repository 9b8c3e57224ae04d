"""Kit descriptions (kits/<kit>.yaml): device models, library lines, corners, layers, tools."""
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import KITS, ROOT, ZapError
from .yamlio import load_yaml, need

ROLES = ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass
class Kit:
    name: str
    path: Path
    data: dict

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
        if mismatch:
            section += sp["mismatch_suffix"]
        return [ln.replace("$PDK_ROOT", str(pdk_root())).format(corner=section) for ln in sp["lib_lines"]]

    def tool_path(self, key: str) -> Path:
        p = self.pdk / need(self.data["tools"], key, self.path, "tools.")
        if not p.exists():
            raise ZapError(f"{self.path}: tools.{key} points at {p}, which does not exist")
        return p

    def require_tools(self, names=None):
        for t in names or self.data["tools"]["need"]:
            if shutil.which(t) is None:
                raise ZapError(f"{self.path}: tool '{t}' (tools.need) is not on PATH")


def load_kit(name: str) -> Kit:
    if name not in KITS:
        raise ZapError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
    path = ROOT / "kits" / f"{name}.yaml"
    d = load_yaml(path)
    for key in ("name", "pdk", "supplies", "spice", "devices", "metals", "strap_metal", "layers",
                "markers", "tools"):
        need(d, key, path, "")
    for key in ("vddl", "vddh"):
        v = need(d["supplies"], key, path, "supplies.", (int, float))
        if v <= 0:
            raise ZapError(f"{path}: field 'supplies.{key}' must be positive")
    sp = d["spice"]
    for key in ("lib_lines", "corners", "mismatch_suffix", "unit", "fingers", "mc_reseed"):
        need(sp, key, path, "spice.")
    for role in ROLES:
        dev = need(d["devices"], role, path, "devices.", dict)
        for key in ("model", "lmin", "wmin", "wfmax", "body"):
            need(dev, key, path, f"devices.{role}.")
    for m, md in d["metals"].items():
        for key in ("rs", "t", "jmax", "wmin", "gds"):
            need(md, key, path, f"metals.{m}.")
    if d["strap_metal"] not in d["metals"]:
        raise ZapError(f"{path}: field 'strap_metal' names '{d['strap_metal']}', not in 'metals'")
    for term, (layer, _dt) in d["markers"].items():
        if layer < 201:
            raise ZapError(f"{path}: field 'markers.{term}' is layer {layer}; terminal markers use 201 and up")
    return Kit(name, path, d)
