{% from "blocks/driver.j2" import lv_enable_gate, header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{{ header(rec, "Contention-reduced split-input, with enable") }}

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at {{ 'VDDH (this record inverts: OUT = not IN)' if rec.invert | default(false) else 'VSS' }}.
.subckt split_input_en IN EN OUT VDDL VDDH VSS
{{ lv_enable_gate(rec.shifter) }}
{{ hv.split_input(rec, "AB", "A") -}}
.ends split_input_en
