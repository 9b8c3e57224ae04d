"""The spec table (spec/spec.yaml): rows, limits beside the brief's figures, and the corner sets."""
import copy
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

from . import ALL_KITS, ROOT, ZapError
from .yamlio import load_yaml, need

SPEC_FILE = ROOT / "spec" / "spec.yaml"
UNITS = {"ns", "us", "%", "nA", "pJ", "pF", "um^2", "-"}
KINDS = {"max", "min", "fact"}
APPLIES_TO = {"enable"}      # rows held only on some blocks: 'enable' = blocks with an EN pin
# Every row of the brief (plus the start-up row the benches added). A spec file without one is rejected.
REQUIRED_ROWS = ("low_side", "high_side", "load", "tpd_typ", "tpd_worst", "trf", "duty", "istatic",
                 "energy", "toggle_lowvddl", "area_shifter", "area_driver")


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    supply: str
    vddl_f: float
    vddh_f: float

    @property
    def name(self) -> str:
        return f"{self.process}_{self.temp:g}C_L{self.vddl_f:g}_H{self.vddh_f:g}"


@dataclass
class Row:
    id: str
    name: str
    kind: str
    brief: object
    limit: object
    unit: str
    condition: str
    bench: str | None = None
    measure: str | None = None
    mc: bool = False
    revised: str | None = None
    test: str | None = None
    extra: dict = field(default_factory=dict)

    @property
    def benches(self) -> list[tuple[str, str]]:
        """(bench, corner set) pairs the row is measured on: its own, then any under 'also'."""
        if not self.bench:
            return []
        return [(self.bench, self.condition)] + [(a["bench"], a["condition"]) for a in self.extra.get("also", [])]

    @property
    def held(self) -> bool:
        """False where the row is measured as information only (a point outside its 'hold_at')."""
        return self.extra.get("held", True)

    def passes(self, value: float) -> bool:
        if self.kind == "max":
            return value <= self.limit
        if self.kind == "min":
            return value >= self.limit
        return True

    def margin(self, value: float) -> float:
        """Positive = inside the limit, in the row's unit."""
        return (self.limit - value) if self.kind == "max" else (value - self.limit)


@dataclass
class Spec:
    path: Path
    rows: list[Row]
    supply: dict[str, tuple[float, float]]
    sets: dict[str, dict]
    ci: list[dict]
    point: str | None = None          # the kit point the limits are resolved for (Spec.at)

    def at(self, point: str) -> "Spec":
        """The spec as it holds at one kit point: a row's 'limit_at' entry for the point replaces its
        limit (and ideal); the brief and the row's base limit stay in row.extra for the tables."""
        if self.point == point:
            return self
        if self.point is not None:
            raise ZapError(f"{self.path}: spec already resolved for '{self.point}', asked for '{point}'")
        rows = []
        for r in self.rows:
            hold = r.extra.get("hold_at")
            if hold is not None and point not in hold:       # measured here as information only
                r = replace(r, extra={**copy.deepcopy(r.extra), "held": False, "point": point})
            o = (r.extra.get("limit_at") or {}).get(point)
            if o is None:
                rows.append(r)
                continue
            extra = copy.deepcopy(r.extra)
            extra.update(base_limit=r.limit, limit_reason=o["reason"], point=point)
            if "ideal" in o:
                extra.update(base_ideal=r.extra.get("ideal"), ideal=o["ideal"])
            rows.append(replace(r, limit=o["limit"], extra=extra))
        return replace(self, rows=rows, point=point)

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise ZapError(f"{self.path}: no row '{rid}'")

    def corners(self, condition: str, ci: bool = False) -> list[Corner]:
        """The points of a corner set. With ci=True, the CI subset projected onto the set: each CI
        point keeps its process, temperature and supply where the set allows them and takes the
        set's first value where it does not (typical is always kept, duplicates merged)."""
        s = self.sets[condition]
        vl = s.get("vddl_factor")

        def pt(p, t, v) -> Corner:
            return Corner(p, float(t), v, vl if vl else self.supply[v][0], self.supply[v][1])

        if ci:
            raw = []
            for c in self.ci:
                p = c["process"] if c["process"] in s["process"] else s["process"][0]
                t = c["temperature"] if c["temperature"] in s["temperature"] else s["temperature"][0]
                v = c["supply"] if c["supply"] in s["supply"] else s["supply"][0]
                raw.append(pt(p, t, v))
        else:
            raw = [pt(p, t, v) for p, t, v in product(s["process"], s["temperature"], s["supply"])]
        return list({(c.process, c.temp, c.vddl_f, c.vddh_f): c for c in raw}.values())

    def mc_corner(self, row: Row) -> Corner:
        """Where a row's Monte Carlo runs: its 'mc_at' point (with its condition's supply rule), else typical."""
        at = row.extra.get("mc_at")
        if not at:
            return self.corners("typical")[0]
        vl = self.sets[row.condition].get("vddl_factor")
        v = at["supply"]
        return Corner(at["process"], float(at["temperature"]), v, vl if vl else self.supply[v][0], self.supply[v][1])


def load_spec(path: Path = SPEC_FILE) -> Spec:
    path = Path(path)
    d = load_yaml(path)
    cor = need(d, "corners", path, "", dict)
    procs = need(cor, "process", path, "corners.", list)
    temps = need(cor, "temperature", path, "corners.", list)
    sup = need(cor, "supply", path, "corners.", dict)
    for k, v in sup.items():
        if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, (int, float)) and x > 0 for x in v)):
            raise ZapError(f"{path}: field 'corners.supply.{k}' should be [vddl_factor, vddh_factor]")
    sets = need(cor, "sets", path, "corners.", dict)
    for name, s in sets.items():
        for key, allowed in (("process", procs), ("temperature", temps), ("supply", list(sup))):
            vals = need(s, key, path, f"corners.sets.{name}.", list)
            bad = [v for v in vals if v not in allowed]
            if bad:
                raise ZapError(f"{path}: field 'corners.sets.{name}.{key}' has unknown value(s) {bad}")
    ci = need(cor, "ci", path, "corners.", list)
    for i, c in enumerate(ci):
        for key in ("process", "temperature", "supply"):
            need(c, key, path, f"corners.ci[{i}].")
    rows = []
    for i, r in enumerate(need(d, "rows", path, "", list)):
        w = f"rows[{i}]."
        rid = need(r, "id", path, w, str)
        w = f"rows[{rid}]."
        kind = need(r, "kind", path, w, str)
        if kind not in KINDS:
            raise ZapError(f"{path}: field '{w}kind' is '{kind}', expected one of {sorted(KINDS)}")
        unit = need(r, "unit", path, w, str)
        if unit not in UNITS:
            raise ZapError(f"{path}: field '{w}unit' is '{unit}', an unknown unit (known: {sorted(UNITS)})")
        if "brief" not in r:
            raise ZapError(f"{path}: missing field '{w}brief' (the brief's figure stays beside every limit)")
        brief, limit = r["brief"], need(r, "limit", path, w)
        cond = need(r, "condition", path, w, str)
        if cond not in sets:
            raise ZapError(f"{path}: field '{w}condition' names unknown corner set '{cond}'")
        if kind != "fact" and (isinstance(limit, bool) or not isinstance(limit, (int, float))):
            raise ZapError(f"{path}: field '{w}limit' should be a number, got {limit!r}")
        if isinstance(brief, (int, float)) and brief != limit and not r.get("revised"):
            raise ZapError(f"{path}: field '{w}limit' ({limit}) differs from the brief ({brief}) "
                           f"without a 'revised:' reason")
        if not isinstance(brief, (int, float)) and kind != "fact" and not r.get("test"):
            raise ZapError(f"{path}: field '{w}test' must say how the brief's words '{brief}' are measured")
        at = r.get("mc_at")
        if at is not None:
            for key, allowed in (("process", procs), ("temperature", temps), ("supply", list(sup))):
                if not isinstance(at, dict) or at.get(key) not in allowed:
                    raise ZapError(f"{path}: field '{w}mc_at.{key}' missing or unknown")
        for pt, o in (r.get("limit_at") or {}).items():
            f = f"{w}limit_at.{pt}"
            if pt not in ALL_KITS:
                raise ZapError(f"{path}: field '{f}' names unknown kit point '{pt}' (known: {', '.join(ALL_KITS)})")
            if not isinstance(o, dict):
                raise ZapError(f"{path}: field '{f}' should be a mapping {{limit, reason}}")
            lim = o.get("limit")
            if isinstance(lim, bool) or not isinstance(lim, (int, float)):
                raise ZapError(f"{path}: field '{f}.limit' should be a number, got {lim!r}")
            if not isinstance(o.get("reason"), str) or not o["reason"].strip():
                raise ZapError(f"{path}: missing field '{f}.reason' (a per-point limit needs its written reason)")
            if "ideal" in o and (isinstance(o["ideal"], bool) or not isinstance(o["ideal"], (int, float))):
                raise ZapError(f"{path}: field '{f}.ideal' should be a number, got {o['ideal']!r}")
        hold = r.get("hold_at")
        if hold is not None:
            if not isinstance(hold, list) or not hold or any(h not in ALL_KITS for h in hold):
                raise ZapError(f"{path}: field '{w}hold_at' should list kit points of {list(ALL_KITS)}, got {hold!r}")
            if not isinstance(r.get("hold_reason"), str) or not r["hold_reason"].strip():
                raise ZapError(f"{path}: missing field '{w}hold_reason' (a row held at some kit points only "
                               "needs its written reason)")
        also = r.get("also", [])
        if not isinstance(also, list):
            raise ZapError(f"{path}: field '{w}also' should be a list of {{bench, condition}}")
        for k, a in enumerate(also):
            need(a, "bench", path, f"{w}also[{k}].", str)
            if need(a, "condition", path, f"{w}also[{k}].", str) not in sets:
                raise ZapError(f"{path}: field '{w}also[{k}].condition' names unknown corner set '{a['condition']}'")
        for key in ("inform",):
            if r.get(key) is not None and r[key] not in sets:
                raise ZapError(f"{path}: field '{w}{key}' names unknown corner set '{r[key]}'")
        to = r.get("applies_to")
        if to is not None and to not in APPLIES_TO:
            raise ZapError(f"{path}: field '{w}applies_to' is {to!r}, expected one of {sorted(APPLIES_TO)}")
        if to is not None and not (isinstance(r.get("reason"), str) and r["reason"].strip()):
            raise ZapError(f"{path}: missing field '{w}reason' (a row that applies to some blocks only says why it exists)")
        if kind in ("max", "min") and not r.get("measure"):
            raise ZapError(f"{path}: row '{rid}' of kind {kind} has no 'measure' (how is it held?)")
        if kind in ("max", "min") and not r.get("bench") and not str(r.get("measure")).startswith("area"):
            raise ZapError(f"{path}: missing field '{w}bench' (a {kind} row without a bench is never "
                           "measured; only area rows are measured on the layout)")
        known = {"id", "name", "kind", "brief", "limit", "unit", "condition", "bench", "measure", "mc",
                 "revised", "test"}
        rows.append(Row(id=rid, name=need(r, "name", path, w, str), kind=kind, brief=brief, limit=limit,
                        unit=unit, condition=cond, bench=r.get("bench"), measure=r.get("measure"),
                        mc=bool(r.get("mc", False)), revised=r.get("revised"), test=r.get("test"),
                        extra={k: v for k, v in r.items() if k not in known}))
    ids = [r.id for r in rows]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise ZapError(f"{path}: row id(s) {sorted(dup)} appear more than once")
    missing = [i for i in REQUIRED_ROWS if i not in ids]
    if missing:
        raise ZapError(f"{path}: missing row(s) {missing} (every row of the brief must be present)")
    return Spec(path, rows, {k: tuple(v) for k, v in sup.items()}, sets, ci)
