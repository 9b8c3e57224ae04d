{#- The tapered HV inverter driver: stage k takes node d{k-1} to d{k}; the last drives OUT.
    The shifter node with the right phase feeds it (an even stage count keeps IN's phase). -#}
{% macro driver(rec, tap) %}
* tapered driver: {{ rec.driver | length }} stages, from node {{ tap }}
{% for st in rec.driver %}
{% set a = tap if loop.first else "d" ~ (loop.index - 1) %}
{% set y = "OUT" if loop.last else "d" ~ loop.index %}
{{ dev("MND" ~ loop.index, "hv_nmos", y, a, "VSS", "VSS", st.n.w, st.n.l, st.n.nf) }}
{{ dev("MPD" ~ loop.index, "hv_pmos", y, a, "VDDH", "VDDH", st.p.w, st.p.l, st.p.nf) }}
{% endfor %}
{% endmacro %}

{#- Dummy gate load: a copy of stage 1's gates on the shifter node the driver does not use, so both
    shifter nodes see the same capacitance (duty distortion). Drain, source, bulk at the rails. -#}
{% macro dummy(rec, node) %}
{% if rec.dummy %}
* dummy load balancing node {{ node }} against the driver's first stage
{{ dev("MNX", "hv_nmos", "VSS", node, "VSS", "VSS", rec.driver[0].n.w, rec.driver[0].n.l, rec.driver[0].n.nf) }}
{{ dev("MPX", "hv_pmos", "VDDH", node, "VDDH", "VDDH", rec.driver[0].p.w, rec.driver[0].p.l, rec.driver[0].p.nf) }}
{% endif %}
{% endmacro %}

{% macro lv_inverter(s) %}
* LV input inverter: INB = not IN, on VDDL
{{ dev("MNI", "lv_nmos", "INB", "IN", "VSS", "VSS", s.MNI.w, s.MNI.l, s.MNI.nf) }}
{{ dev("MPI", "lv_pmos", "INB", "IN", "VDDL", "VDDL", s.MPI.w, s.MPI.l, s.MPI.nf) }}
{% endmacro %}

{% macro lv_enable_gate(s) %}
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
{{ dev("MNA1", "lv_nmos", "A", "IN", "NA", "VSS", s.MNA1.w, s.MNA1.l, s.MNA1.nf) }}
{{ dev("MNA2", "lv_nmos", "NA", "EN", "VSS", "VSS", s.MNA2.w, s.MNA2.l, s.MNA2.nf) }}
{{ dev("MPA1", "lv_pmos", "A", "IN", "VDDL", "VDDL", s.MPA1.w, s.MPA1.l, s.MPA1.nf) }}
{{ dev("MPA2", "lv_pmos", "A", "EN", "VDDL", "VDDL", s.MPA2.w, s.MPA2.l, s.MPA2.nf) }}
{{ dev("MNI", "lv_nmos", "AB", "A", "VSS", "VSS", s.MNI.w, s.MNI.l, s.MNI.nf) }}
{{ dev("MPI", "lv_pmos", "AB", "A", "VDDL", "VDDL", s.MPI.w, s.MPI.l, s.MPI.nf) }}
{% endmacro %}

{% macro header(rec, title) %}
* {{ title }} level shifter + tapered driver, {{ kit.data.title }}
* Rendered from templates/blocks/{{ rec.topology }}.spice.j2 with netlists/{{ kit.name }}/{{ rec.topology }}.yaml
* ({{ rec.source }}). Pins: {{ pins | join(" ") }}. Every device is a kit transistor.{% if rec.invert | default(false) %} OUT = not IN.{% endif %}
{% endmacro %}
