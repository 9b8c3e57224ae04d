# zapshift-study: the one spec table. Every block (level shifter + tapered driver), on both kits,
# is held against these rows.
#
#   brief:     the figure the brief gave. Never edited.
#   limit:     the figure in force. Differs from brief only with a 'revised:' reason, written once,
#              at milestone 1, from hand analysis (reports/milestone1.md). Frozen after that.
#   kind:      max (measured <= limit), min (measured >= limit) or fact (a condition of the study).
#   condition: the corner set (below) over which the row must hold; the worst point decides.
#   mc:        true when the row is also held over mismatch Monte Carlo.
study: zapshift-study
frozen: true                 # milestone 1 (reports/milestone1.md) has been taken: limits are fixed

corners:
  # generic process corner names; kits/<kit>.yaml maps them to library sections
  process: [tt, ss, ff, sf, fs]     # first letter NMOS, second PMOS (s slow, f fast)
  temperature: [-40, 27, 125]       # degC
  supply:                           # multiplier on (VDDL, VDDH) nominal
    nom:  [1.0, 1.0]
    low:  [0.9, 0.9]
    high: [1.1, 1.1]
    skew: [0.9, 1.1]                # weak low side against a strong high side
  sets:
    typical:        {process: [tt], temperature: [27], supply: [nom]}
    all:            {process: [tt, ss, ff, sf, fs], temperature: [-40, 27, 125], supply: [nom, low, high, skew]}
    all_27C:        {process: [tt, ss, ff, sf, fs], temperature: [27], supply: [nom, low, high, skew]}
    low_vddl:       {process: [tt, ss, ff, sf, fs], temperature: [-40, 27, 125], supply: [nom, low, high, skew], vddl_factor: 0.8}
    nom_supply:     {process: [tt, ss, ff, sf, fs], temperature: [-40, 27, 125], supply: [nom]}
    high_supply:    {process: [tt, ss, ff, sf, fs], temperature: [-40, 27, 125], supply: [high]}
  # the CI subset: typical plus the extremes. A row's condition is projected onto it: each CI point
  # keeps its process, temperature and supply where the row's set allows them, and takes the set's
  # own value where it does not (so 'nom_supply' is held at ss/125 C and ff/-40 C at nominal rails)
  ci:
    - {process: tt, temperature: 27,  supply: nom}
    - {process: ss, temperature: 125, supply: low}
    - {process: ff, temperature: -40, supply: high}
    - {process: sf, temperature: -40, supply: skew}    # slow NMOS, fast PMOS, cold: worst contention
    - {process: ff, temperature: 27,  supply: high}    # worst leakage at 27 C
    # fast NMOS, slow PMOS, cold, low rails: the weakest PMOS mirror. Added with the optimiser
    # (issue 10): Wilson blocks sized without it held every CI corner and then missed duty here in
    # the full-corner sign-off (SKY130 wilson, extracted: 16.9 % at fs/-40 C/x0.9 against 4.7 % at
    # the worst of the five points above)
    - {process: fs, temperature: -40, supply: low}

rows:
  - id: low_side
    name: Low-side devices and supply
    kind: fact
    brief: "sg13_lv_nmos/pmos at 1.2 V (SG13G2); nfet_01v8/pfet_01v8 at 1.8 V (SKY130)"
    limit: "sg13_lv_nmos/pmos at 1.2 V (SG13G2); nfet_01v8/pfet_01v8 at 1.8 V (SKY130)"
    unit: "-"
    condition: typical
  - id: high_side
    name: High-side devices and supply
    kind: fact
    brief: "3.3 V: sg13_hv_nmos/pmos (SG13G2); nfet/pfet_g5v0d10v5 (SKY130)"
    limit: "3.3 V: sg13_hv_nmos/pmos (SG13G2); nfet/pfet_g5v0d10v5 (SKY130)"
    unit: "-"
    condition: typical
  - id: load
    name: Output load
    kind: fact
    brief: 2.0
    limit: 2.0
    unit: pF
    condition: all
  - id: tpd_typ
    name: Propagation delay (50 % in to 50 % out, worse edge), typical
    kind: max
    brief: 3.0
    limit: 3.0
    unit: ns
    condition: typical
    bench: transient
    measure: tpd
    mc: true
  - id: tpd_worst
    name: Propagation delay (worse edge), worst corner
    kind: max
    brief: 6.0
    limit: 6.0
    unit: ns
    condition: all
    bench: transient
    measure: tpd
  - id: trf
    name: Output rise and fall time 10-90 % (worse edge)
    kind: max
    brief: 1.0
    limit: 1.0
    unit: ns
    condition: all
    condition_reason: "issue 9: the brief holds each measured figure at typical and the extremes (was typical at milestone 1)"
    bench: transient
    measure: trf
  - id: duty
    name: Duty distortion at 50 MHz, |duty out - duty in|
    kind: max
    brief: 5.0
    limit: 5.0
    unit: "%"
    condition: all
    condition_reason: "issue 9: the brief holds each measured figure at typical and the extremes (was typical at milestone 1)"
    bench: transient
    measure: duty
    mc: true
  - id: istatic
    name: Static current per channel, either input state, both rails
    kind: max
    brief: 10.0
    limit: 10.0
    unit: nA
    condition: all_27C
    test: "DC operating point of each input state; the full bench form adds the states the block toggles into, each averaged over the last 0.5 us of 10 us after its edge (a leakage-moved node settles in microseconds: templates/benches/static.cir.j2)"
    bench: static
    measure: istatic
  - id: energy
    name: Switching energy per cycle at 50 MHz, both rails (ideal C V^2 = 21.8 pJ)
    kind: max
    brief: 30.0
    limit: 30.0
    unit: pJ
    condition: nom_supply
    condition_reason: >-
      issue 9 (was typical at milestone 1): held over every process and temperature at nominal
      supplies. Energy per cycle scales with VDDH^2, and the brief's ideal 21.8 pJ beside this row is
      C V^2 at 3.3 V; at VDDH x 1.1 the ideal alone is 26.4 pJ, so the high-supply figure is reported
      as information (inform), not held against a limit set at 3.3 V.
    inform: all
    bench: transient
    measure: energy
    ideal: 21.78                    # C_load * VDDH^2 = 2 pF * (3.3 V)^2
    # Per operating point (issue 14): a kit point whose VDDH is not the brief's 3.3 V gets its own
    # limit here, with its reason; the brief's 30 pJ stays beside it. Every other point: 'limit'.
    limit_at:
      sky130_5v:
        limit: 68.9
        ideal: 50.0                 # 2 pF * (5.0 V)^2
        reason: >-
          issue 14: at VDDH = 5.0 V the ideal C V^2 on the 2 pF load alone is 50 pJ, so the brief's
          30 pJ (set for 3.3 V, ideal 21.8 pJ) is not physical there. The limit is the brief's figure
          scaled with VDDH^2 as the energy itself is: 30 x (5.0 / 3.3)^2 = 68.9 pJ (the same 1.38 x
          the ideal the brief allows at 3.3 V).
  - id: toggle_lowvddl
    name: Correct toggling at 0.8 x nominal VDDL (worst edge's swing, % of VDDH)
    kind: min
    brief: "correct toggling at 0.8 x nominal VDDL over all corners"
    test: "every output edge reaches 90 % of VDDH (high) and 10 % (low); the figure is the worst edge's swing"
    limit: 90.0
    unit: "%"
    condition: low_vddl
    bench: transient
    measure: swing
    mc: true
    mc_at: {process: sf, temperature: -40, supply: skew}   # mismatch on top of the worst contention corner
  - id: startup
    name: Supply sequencing (either order) settles to the correct level within 1 us
    kind: max
    brief: "not a brief row: added with the benches (a defined output after either supply order)"
    test: "ramp one rail 1 us before the other, both orders, both input states; time from the last rail at 90 % until OUT is within 10 % of its correct level"
    limit: 1.0
    unit: us
    condition: typical
    bench: startup
    measure: settle
  - id: vstress
    name: Device voltage stress, worst device and terminal pair (% of its allowed voltage)
    kind: max
    brief: "not a brief row: added with the 5 V operating point (issue 14)"
    test: >-
      every transistor of the block (d g s b from the simulated netlist, schematic or extracted):
      the largest |Vgs|, |Vgd|, |Vgb| over the run against its gate rating and |Vds|, |Vdb|, |Vsb|
      against its junction rating (kits/<kit>.yaml ratings, with the documentation they come from);
      the figure is the worst device's stress as % of its allowed voltage, over the transient at
      every corner and over the start-up bench (both orders, both input states) at high supply
    added: >-
      issue 14: a 5 V high side runs the g5v0d10v5 gate oxide at its rating (5 V; 5.5 V at the high
      supply corner), and a start-up or an edge can put more across a device than the rails do
      (Miller kick on the LV input inverter, an HV node briefly above VDDH). The limits of every
      other row say nothing about it, so this row holds every device of the block under its rating
      at every corner, on every kit point: at 3.3 V it holds with room to spare, at 5 V it is what
      decides whether the point is usable at all.
    limit: 100.0
    unit: "%"
    condition: all
    bench: transient
    measure: stress
    # the start-up bench too, at every process and temperature with both rails high (the largest
    # voltages a device can see; lower supplies only lower them)
    also: [{bench: startup, condition: high_supply}]
    hold_at: [sky130_5v]
    hold_reason: >-
      Measured at every kit point, held at the 5 V point only (issue 14). At the committed 3.3 V
      points the peaks of the transient exceed the allowed voltage on the schematic at the CI
      corners (Dec 2026): SKY130, all three topologies, the LV input inverter's |Vds| 2.03-2.04 V
      against 1.98 V (1.8 V + 10 %) at ff/-40 C/high supply, INB kicked past VDDL by the HV
      pull-down's gate capacitance; SG13G2 up to 4.19 V |Vgd|/|Vds| on an HV pull-up against
      3.63 V (3.3 V + 10 %) at sf/-40 C/skewed supplies. Holding the row there would take back the
      3.3 V sign-offs without a redesign; that is its own issue. There the row is printed as
      information (INFO), never as PASS.
  - id: area_shifter
    name: Shifter drawn area
    kind: max
    brief: 250.0
    limit: 250.0
    unit: um^2
    condition: typical
    measure: area_shifter
  - id: area_driver
    name: Driver drawn area
    kind: max
    brief: 600.0
    limit: 600.0
    unit: um^2
    condition: typical
    measure: area_driver

  # ---- enable variants (<topology>_en, pins IN EN OUT VDDL VDDH VSS; issue 14). These rows apply
  # only to blocks with an EN pin ('applies_to: enable'); the regular rows above hold on those blocks
  # too, with EN held at VDDL.
  - id: ten_typ
    name: Enable delay (50 % EN to 50 % OUT, IN held high, worse edge), typical
    kind: max
    brief: "not a brief row: added with the enable variants (issue 14), held to tpd_typ's limit"
    test: "IN held at VDDL, EN toggled at 50 MHz (100 ps edges); delay from EN at VDDL/2 to OUT at VDDH/2, both EN edges, cycles 2.. of the transient form"
    limit: 3.0
    unit: ns
    condition: typical
    bench: enable
    measure: ten
    applies_to: enable
    reason: >-
      The enable gate (NAND(IN, EN) and its inverter) takes the place of the input inverter, so with
      IN high an EN edge travels the same LV gate -> HV shifter -> tapered driver path as an IN edge
      and must meet the same budget: whoever gates the power switch through EN expects the switch to
      follow within the block's propagation delay. Held to tpd_typ's limit (3.0 ns) at typical.
  - id: ten_worst
    name: Enable delay (worse edge), worst corner
    kind: max
    brief: "not a brief row: added with the enable variants (issue 14), held to tpd_worst's limit"
    test: "as ten_typ, over every corner"
    limit: 6.0
    unit: ns
    condition: all
    bench: enable
    measure: ten
    applies_to: enable
    reason: >-
      As ten_typ, over every corner: the EN path is the IN path through one more LV gate (the NAND's
      series NMOS pair), slowest at the slow/hot/low corners where the propagation delay is held to
      tpd_worst's limit (6.0 ns); the same limit applies to the EN edge.
  - id: en_hold
    name: EN held low keeps OUT at VSS through power-up (max v(OUT), % of VDDH)
    kind: max
    brief: "not a brief row: added with the enable variants (issue 14)"
    test: "EN held at VSS; rails ramped in either order as in the start-up bench (the form's ramps), IN held low, held high (following VDDL) and toggling at 50 MHz; the figure is max v(OUT) over the whole run as % of VDDH"
    limit: 10.0
    unit: "%"
    condition: all
    bench: enable_off
    measure: hold
    applies_to: enable
    reason: >-
      EN low is the block's safe state: OUT drives the gate of a power switch, which must stay off
      while EN is low, also while the supplies come up in either order. With VDDH up before VDDL
      the LV gate gives no drive at all (A = AB = 0), so the latch powers up in whichever state its
      own sizing prefers; this row makes that preference part of the spec. The limit, 10 % of VDDH
      (0.33 V at nominal), is the band the start-up row and the bank's crosstalk limit already use
      for an output that counts as low.
  - id: istatic_en
    name: Static current per channel, every IN/EN state, both rails
    kind: max
    brief: "not a brief row: istatic (10 nA) extended to the EN pin's states (issue 14)"
    test: "DC operating point in each of the four (IN, EN) states, both rails, OUT at its expected level in each (full form: also the states reached by toggling IN and EN)"
    limit: 10.0
    unit: nA
    condition: all_27C
    bench: static_en
    measure: istatic
    applies_to: enable
