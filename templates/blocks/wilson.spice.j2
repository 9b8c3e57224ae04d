{% from "blocks/driver.j2" import driver, dummy, lv_inverter, header %}
{% set s = rec.shifter %}
{{ header(rec, "Wilson current-mirror") }}
.subckt wilson IN OUT VDDL VDDH VSS
{{ lv_inverter(s) }}
* IN pulls the mirror input X; INB pulls the output node Z
{{ dev("MN1", "hv_nmos", "X", "IN", "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Z", "INB", "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
{{ dev("MP1", "hv_pmos", "X", "Y", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP2", "hv_pmos", "Y", "Y", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{{ dev("MP3", "hv_pmos", "Z", "X", "Y", "VDDH", s.MP3.w, s.MP3.l, s.MP3.nf) }}
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
{{ dev("MN3", "hv_nmos", "ZB", "Z", "VSS", "VSS", s.MN3.w, s.MN3.l, s.MN3.nf) }}
{{ dev("MP5", "hv_pmos", "ZB", "Z", "VDDH", "VDDH", s.MP5.w, s.MP5.l, s.MP5.nf) }}
{{ dev("MP4", "hv_pmos", "Y", "ZB", "VDDH", "VDDH", s.MP4.w, s.MP4.l, s.MP4.nf) }}
{% set even = (rec.driver | length) % 2 == 0 %}
{{ driver(rec, "Z" if even else "ZB") }}
.ends wilson
