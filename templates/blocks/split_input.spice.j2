{% from "blocks/driver.j2" import lv_inverter, header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{{ header(rec, "Contention-reduced split-input") }}

.subckt split_input IN OUT VDDL VDDH VSS
{{ lv_inverter(rec.shifter) }}
{{ hv.split_input(rec, "IN", "INB") -}}
.ends split_input
