{% from "blocks/driver.j2" import driver, dummy, lv_inverter, header %}
{% set s = rec.shifter %}
{{ header(rec, "Cross-coupled") }}
.subckt cross_coupled IN OUT VDDL VDDH VSS
{{ lv_inverter(s) }}
* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
{{ dev("MN1", "hv_nmos", "QB", "IN", "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Q", "INB", "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* cross-coupled HV pull-ups
{{ dev("MP1", "hv_pmos", "QB", "Q", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP2", "hv_pmos", "Q", "QB", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{% set even = (rec.driver | length) % 2 == 0 %}
{{ driver(rec, "Q" if even else "QB") }}
{{ dummy(rec, "QB" if even else "Q") }}
.ends cross_coupled
