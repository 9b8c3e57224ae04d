{% from "blocks/driver.j2" import driver, dummy, lv_inverter, header %}
{% set s = rec.shifter %}
{{ header(rec, "Contention-reduced split-input") }}
.subckt split_input IN OUT VDDL VDDH VSS
{{ lv_inverter(s) }}
* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
{{ dev("MN1", "hv_nmos", "QB", "IN", "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Q", "INB", "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at IN = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
{{ dev("MP1", "hv_pmos", "A1", "Q", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP3", "hv_pmos", "QB", "IN", "A1", "VDDH", s.MP3.w, s.MP3.l, s.MP3.nf) }}
{{ dev("MP2", "hv_pmos", "A2", "QB", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{{ dev("MP4", "hv_pmos", "Q", "INB", "A2", "VDDH", s.MP4.w, s.MP4.l, s.MP4.nf) }}
{% set even = (rec.driver | length) % 2 == 0 %}
{{ driver(rec, "Q" if even else "QB") }}
{{ dummy(rec, "QB" if even else "Q") }}
.ends split_input
