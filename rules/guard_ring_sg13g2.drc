# Project layout rule (zapshift-study, SG13G2): guard rings between thick-oxide (HV) and core (LV)
# wells. Checked on the drawn layout, never by simulation.
#
#   klayout -b -r rules/guard_ring_sg13g2.drc -rd input=X.gds -rd report=X.lyrdb \
#           [-rd topcell=CELL] [-rd well_gap=1.8]
#
# Definitions (kit layers: Activ 1/0, pSD 14/0, Cont 6/0, Metal1 8/0, NWell 31/0, ThickGateOx 44/0):
#   HV region  = ThickGateOx, plus every NWell touching it (HV n-wells)
#   LV well    = NWell not touching ThickGateOx (core n-wells)
#   guard ring = p+ tap: Activ inside pSD, outside NWell and ThickGateOx, with Cont and Metal1
#                over it; "closed" = the ring polygon has a hole
# Rules:
#   GR.a  every LV well lies inside the hole of a closed guard ring
#   GR.b  no HV region inside (or touching) the hole of a ring that holds an LV well
#   GR.c  HV region to LV well >= well_gap (NW.b1, PWell between n-wells on different nets)
#   GR.d  HV region to the ring that separates them >= 0.27 (TGO.b) and ring to LV well >= 0.24 (NW.f)
#   GR.e  the ring is contacted: every ring polygon carries Cont covered by Metal1
#   GR.f  ONE closed ring separates ALL LV wells from the HV region: every LV well lies in the same
#         hole (a block's one island; a bank's islands in their shared ring). Each guarded hole is
#         flagged when there is more than one.

$topcell ? source($input, $topcell) : source($input)
report("guard ring between HV (thick oxide) and LV (core) wells", $report)
deep

gap = ($well_gap || "1.8").to_f

activ = input(1, 0)
psd = input(14, 0)
cont = input(6, 0)
m1 = input(8, 0)
nwell = input(31, 0)
tgo = input(44, 0)

hv = tgo.join(nwell.interacting(tgo)).merged
lv_well = nwell.not_interacting(tgo)

ring = activ.and(psd).not(nwell).not(tgo).merged
closed = ring.with_holes(1, nil)
holes = closed.holes.merged          # the areas the closed rings enclose
filled = closed.join(holes).merged   # ring + its hole

# GR.a: each LV well fully inside a closed ring's hole
lv_well.not_inside(holes).output("GR.a", "GR.a: core (LV) n-well not enclosed by a closed p+ guard ring")

# GR.b: no HV region in a ring hole that holds an LV well
guarded = holes.interacting(lv_well)
hv.interacting(guarded).output("GR.b", "GR.b: thick-oxide (HV) region inside the guard ring of a core well")

# GR.c: HV region to LV well spacing
hv.separation(lv_well, gap.um, euclidian).output("GR.c", "GR.c: HV region to core n-well < #{gap} um (NW.b1)")

# GR.d: the ring keeps its own distances to both sides
rings_used = closed.interacting(guarded)
hv.separation(rings_used, 0.27.um, euclidian).output("GR.d", "GR.d: HV region to guard ring < 0.27 um (TGO.b)")
lv_well.separation(rings_used, 0.24.um, euclidian).output("GR.d1", "GR.d1: core n-well to guard ring < 0.24 um (NW.f)")

# GR.e: the ring is tied: contacted and covered by Metal1
rings_used.not_interacting(cont.and(m1)).output("GR.e", "GR.e: guard ring without contacts under Metal1")

# GR.f: all LV wells in one hole of one ring (one guard ring for a bank's islands, not one each)
n_guarded = guarded.count         # flat count (one per hole, whatever the hierarchy)
if n_guarded > 1
  guarded.output("GR.f", "GR.f: core (LV) n-wells in #{n_guarded} separate guard-ring holes; one closed ring must hold them all")
end
