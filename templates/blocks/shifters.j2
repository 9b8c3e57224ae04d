{#- The HV halves of the three shifters, shared by the plain blocks and their enable variants.
    inp / inn: the LV nets driving the pull-downs (the input and its complement). invert (the
    record's option) moves the driver's tap to the other shifter node: OUT = not IN. -#}
{% from "blocks/driver.j2" import driver, dummy %}

{% macro tap_nodes(rec, a, b) %}{% set even = (rec.driver | length) % 2 == 0 %}{% if even != (rec.invert | default(false)) %}{{ a }} {{ b }}{% else %}{{ b }} {{ a }}{% endif %}{% endmacro %}

{% macro cross_coupled(rec, inp, inn) %}
{% set s = rec.shifter %}
* HV pull-downs: {{ inp }} pulls QB, {{ inn }} pulls Q (Q follows {{ inp }})
{{ dev("MN1", "hv_nmos", "QB", inp, "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Q", inn, "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* cross-coupled HV pull-ups
{{ dev("MP1", "hv_pmos", "QB", "Q", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP2", "hv_pmos", "Q", "QB", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{% set t = tap_nodes(rec, "Q", "QB").split() %}
{{ driver(rec, t[0]) }}
{{ dummy(rec, t[1]) }}
{% endmacro %}

{% macro split_input(rec, inp, inn) %}
{% set s = rec.shifter %}
* HV pull-downs: {{ inp }} pulls QB, {{ inn }} pulls Q (Q follows {{ inp }})
{{ dev("MN1", "hv_nmos", "QB", inp, "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Q", inn, "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at {{ inp }} = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
{{ dev("MP1", "hv_pmos", "A1", "Q", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP3", "hv_pmos", "QB", inp, "A1", "VDDH", s.MP3.w, s.MP3.l, s.MP3.nf) }}
{{ dev("MP2", "hv_pmos", "A2", "QB", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{{ dev("MP4", "hv_pmos", "Q", inn, "A2", "VDDH", s.MP4.w, s.MP4.l, s.MP4.nf) }}
{% set t = tap_nodes(rec, "Q", "QB").split() %}
{{ driver(rec, t[0]) }}
{{ dummy(rec, t[1]) }}
{% endmacro %}

{% macro wilson(rec, inp, inn) %}
{% set s = rec.shifter %}
* {{ inp }} pulls the mirror input X; {{ inn }} pulls the output node Z
{{ dev("MN1", "hv_nmos", "X", inp, "VSS", "VSS", s.MN1.w, s.MN1.l, s.MN1.nf) }}
{{ dev("MN2", "hv_nmos", "Z", inn, "VSS", "VSS", s.MN2.w, s.MN2.l, s.MN2.nf) }}
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
{{ dev("MP1", "hv_pmos", "X", "Y", "VDDH", "VDDH", s.MP1.w, s.MP1.l, s.MP1.nf) }}
{{ dev("MP2", "hv_pmos", "Y", "Y", "VDDH", "VDDH", s.MP2.w, s.MP2.l, s.MP2.nf) }}
{{ dev("MP3", "hv_pmos", "Z", "X", "Y", "VDDH", s.MP3.w, s.MP3.l, s.MP3.nf) }}
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the {{ inp }} = 1 state
{{ dev("MN3", "hv_nmos", "ZB", "Z", "VSS", "VSS", s.MN3.w, s.MN3.l, s.MN3.nf) }}
{{ dev("MP5", "hv_pmos", "ZB", "Z", "VDDH", "VDDH", s.MP5.w, s.MP5.l, s.MP5.nf) }}
{{ dev("MP4", "hv_pmos", "Y", "ZB", "VDDH", "VDDH", s.MP4.w, s.MP4.l, s.MP4.nf) }}
{% set t = tap_nodes(rec, "Z", "ZB").split() %}
{{ driver(rec, t[0]) }}
{% endmacro %}
