{% from "blocks/driver.j2" import lv_inverter, header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{{ header(rec, "Cross-coupled") }}

.subckt cross_coupled IN OUT VDDL VDDH VSS
{{ lv_inverter(rec.shifter) }}
{{ hv.cross_coupled(rec, "IN", "INB") -}}
.ends cross_coupled
