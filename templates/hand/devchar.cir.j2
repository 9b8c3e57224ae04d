* zapshift hand analysis: DC device data, {{ kit.name }}, process corner {{ corner }}
* Every device here is a separate experiment with its own ideal sources (a bench, not a block).
* Run by hand: ngspice -b devchar_{{ corner }}.cir  (with the kit's .spiceinit in this folder)
{% for ln in lib_lines(corner) %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}

* --- contention: HV pull-down at 0.8 x VDDL gate drive against a fully-on HV pull-up, both at V(X)=VDDH/2
VDPD dpd 0 {{ num(vmid) }}
VGPD gpd 0 {{ num(vg_pd) }}
{{ dev("NPD", "hv_nmos", "dpd", "gpd", "0", "0", wu, lmin.hv_nmos) }}
VSPU spu 0 {{ num(vddh_max) }}
VDPU dpu 0 {{ num(vmid) }}
{{ dev("PPU", "hv_pmos", "dpu", "0", "spu", "spu", pu.w, pu.l) }}

* --- on current at full gate drive, drain at the rail (the driver's strength)
VDON don 0 {{ num(vddh_max) }}
{{ dev("NON", "hv_nmos", "don", "don", "0", "0", wu, lmin.hv_nmos) }}
VSOP sop 0 {{ num(vddh_max) }}
VDOP dop 0 0
{{ dev("PON", "hv_pmos", "dop", "0", "sop", "sop", wu, lmin.hv_pmos) }}

* --- off-state leakage per device at its rail x 1.1 (gate at source)
{% for role, v in leak.items() %}
{% if role.endswith("nmos") %}
VL{{ loop.index }} dl{{ loop.index }} 0 {{ num(v) }}
{{ dev("L" ~ loop.index, role, "dl" ~ loop.index, "0", "0", "0", wu, lmin[role]) }}
{% else %}
VLS{{ loop.index }} sl{{ loop.index }} 0 {{ num(v) }}
VLD{{ loop.index }} dd{{ loop.index }} 0 0
{{ dev("L" ~ loop.index, role, "dd" ~ loop.index, "sl" ~ loop.index, "sl" ~ loop.index, "sl" ~ loop.index, wu, lmin[role]) }}
{% endif %}
{% endfor %}

.control
{% for t in temps %}
option temp={{ t }}
op
echo "ZAP ipd@{{ t }} $&i(VDPD)"
echo "ZAP ipu@{{ t }} $&i(VDPU)"
echo "ZAP ion_n@{{ t }} $&i(VDON)"
echo "ZAP ion_p@{{ t }} $&i(VDOP)"
{% for role in leak %}
{% if role.endswith("nmos") %}
echo "ZAP leak_{{ role }}@{{ t }} $&i(VL{{ loop.index }})"
{% else %}
echo "ZAP leak_{{ role }}@{{ t }} $&i(VLD{{ loop.index }})"
{% endif %}
{% endfor %}
{% endfor %}
echo "ZAP_DONE"
quit
.endc
.end
