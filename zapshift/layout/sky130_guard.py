"""Project guard-ring rule (rules/guard_ring_sky130.yaml) on a written SKY130 GDS: a closed p-tap
ring separates every LV n-well from the HV (thick-oxide) regions. In bank mode (a bank cell of
several channels) ONE such ring holds every LV island of the bank: every LV n-well and every LV
diffusion inside the same ring, and at least as many LV diffusions as channels."""
import time

from .. import ROOT, ZapError
from ..kit import Kit
from ..yamlio import load_yaml
from . import Built, Check

RULE = ROOT / "rules" / "guard_ring_sky130.yaml"


def _region(ly, top, kit: Kit, rule: dict, key: str):
    import klayout.db as kdb
    name = rule["layers"][key]
    if name not in kit["layers"]:
        raise ZapError(f"{RULE}: layer '{name}' ({key}) is not in {kit.path} 'layers'")
    layer, dt = kit["layers"][name]
    return kdb.Region(top.begin_shapes_rec(ly.layer(layer, dt))).merged()


def guard_ring_counts(kit: Kit, gds, top_cell: str, channels: int = 1) -> dict:
    """Rule violations by kind (empty when the rule holds); channels > 1: bank mode."""
    import klayout.db as kdb
    rule = load_yaml(RULE)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(top_cell)
    if top is None:
        raise ZapError(f"{gds}: no top cell '{top_cell}'")
    nwell, hvi = _region(ly, top, kit, rule, "nwell"), _region(ly, top, kit, rule, "hvi")
    tap, psdm = _region(ly, top, kit, rule, "tap"), _region(ly, top, kit, rule, "psdm")
    licon = _region(ly, top, kit, rule, "licon")
    lv = nwell.not_interacting(hvi)
    hv = (hvi + nwell.interacting(hvi)).merged()
    rings = (tap & psdm).merged()
    holes = []
    for poly in rings.each():
        if kdb.Region(poly).interacting(licon).is_empty():
            continue
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if (hole & hv).is_empty():
                holes.append(hole)
    counts = {}
    if lv.is_empty():
        counts[f"{rule['rule']}: no LV n-well found"] = 1

    def home(r) -> int | None:
        """Index of the candidate hole holding region r whole, else None."""
        return next((i for i, h in enumerate(holes) if (r - h).is_empty()), None)
    unguarded = sum(home(kdb.Region(w)) is None for w in lv.each())
    if unguarded:
        counts[f"{rule['rule']}: LV n-well not inside a closed p-tap ring free of HV"] = unguarded
    if channels > 1:
        bank = rule["bank"]
        name = bank["rule"]
        lvdiff = _region(ly, top, kit, rule, "diff") - hvi
        islands = [kdb.Region(p) for p in list(lv.each()) + list(lvdiff.each())]
        if lvdiff.count() < bank["min_lv_diffusions_per_channel"] * channels:
            counts[f"{name}: {lvdiff.count()} LV diffusions for {channels} channels"] = 1
        out = sum(home(r) is None for r in islands[lv.count():])
        if out:
            counts[f"{name}: LV diffusion not inside a closed p-tap ring free of HV"] = out
        used = {home(r) for r in islands} - {None}
        if len(used) > 1:
            counts[f"{name}: LV islands in {len(used)} separate rings, not one shared ring"] = len(used) - 1
        if unguarded or out:
            counts[f"{name}: not every LV island inside the one shared ring"] = unguarded + out
    return counts


def guard_ring_check(kit: Kit, built: Built) -> Check:
    t0 = time.monotonic()
    n = built.extra.get("channels", 1)
    counts = guard_ring_counts(kit, built.gds, built.cell, n)
    what = ("every LV n-well and LV diffusion of the bank inside ONE closed p-tap ring with no HV inside"
            if n > 1 else "every LV n-well inside a closed p-tap ring with no HV inside")
    mode = ", bank mode" if n > 1 else ""
    return Check(f"guard-ring rule (rules/guard_ring_sky130.yaml{mode})", not counts, counts, built.gds,
                 time.monotonic() - t0, what if not counts else "")
