{% from "blocks/driver.j2" import lv_enable_gate, header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{{ header(rec, "Wilson current-mirror, with enable") }}

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at {{ 'VDDH (this record inverts: OUT = not IN)' if rec.invert | default(false) else 'VSS' }}.
.subckt wilson_en IN EN OUT VDDL VDDH VSS
{{ lv_enable_gate(rec.shifter) }}
{{ hv.wilson(rec, "AB", "A") -}}
.ends wilson_en
