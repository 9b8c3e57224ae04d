{% from "blocks/driver.j2" import lv_inverter, header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{{ header(rec, "Wilson current-mirror") }}

.subckt wilson IN OUT VDDL VDDH VSS
{{ lv_inverter(rec.shifter) }}
{{ hv.wilson(rec, "IN", "INB") -}}
.ends wilson
