"""Project guard-ring rule (rules/guard_ring_sky130.yaml) on a written SKY130 GDS: a closed p-tap
ring separates every LV n-well from the HV (thick-oxide) regions."""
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


def guard_ring_counts(kit: Kit, gds, top_cell: str) -> dict:
    """Rule violations by kind (empty when the rule holds)."""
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
    unguarded = 0
    for w in lv.each():
        wr = kdb.Region(w)
        if not any((wr - h).is_empty() for h in holes):
            unguarded += 1
    if unguarded:
        counts[f"{rule['rule']}: LV n-well not inside a closed p-tap ring free of HV"] = unguarded
    return counts


def guard_ring_check(kit: Kit, built: Built) -> Check:
    t0 = time.monotonic()
    counts = guard_ring_counts(kit, built.gds, built.cell)
    return Check("guard-ring rule (rules/guard_ring_sky130.yaml)", not counts, counts, built.gds,
                 time.monotonic() - t0, "every LV n-well inside a closed p-tap ring with no HV inside"
                 if not counts else "")
