{% from "benches/common.j2" import models, dut %}
{#- states: the (IN, EN) states held, each {key, vin, ven, high} with vin/ven logic levels (1 = VDDL)
    and `high` the expected OUT level (zapshift.sim.static_states); EN only for a block with an EN pin. -#}
{% set en = io.enable if io else false %}
{% set sts = states | default([{"key": "lo", "vin": 0, "ven": 1}, {"key": "hi", "vin": 1, "ven": 1}]) %}
* zapshift bench: static current per channel, {{ "every IN/EN state" if (sts | length) > 2 else "both input states" }}, both rails
* {{ form }} form: DC operating points{% if toggled %}, and the states reached by toggling the inputs in a transient (a bistable block's DC solution need not be the state it toggles into){% endif %}.
* States (IN, {% if en %}EN, {% endif %}expected OUT): {% for s in sts %}{{ s.key }} = ({{ s.vin }}, {% if en %}{{ s.ven }}, {% endif %}{{ "VDDH" if s.high | default(s.vin) else "VSS" }}){{ "; " if not loop.last }}{% endfor %}

* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
{% if toggled %}
{#- a sequence from the first state through every other and back to the first: 10 us each, 1 ns edges -#}
{% set n = sts | length %}
{% macro seq(field) %}PWL(0 {{ num(sts[0][field] * vddl) }}{% for i in range(1, n + 1) %}{% set t = 100 + 10000 * (i - 1) %} {{ t }}n {{ num(sts[(i - 1) % n][field] * vddl) }} {{ t + 1 }}n {{ num(sts[i % n][field] * vddl) }}{% endfor %}){% endmacro %}
VIN in 0 {{ seq("vin") }}
{% if en %}
VEN en 0 {{ seq("ven") }}
{% endif %}
{% else %}
VIN in 0 0
{% if en %}
VEN en 0 0
{% endif %}
{% endif %}
{{ dut(topology, block, cload, io) }}
.control
{% for s in sts %}
alter VIN dc = {{ num(s.vin * vddl) }}
{% if en %}
alter VEN dc = {{ num(s.ven * vddl) }}
{% endif %}
op
echo "ZAP ih_{{ s.key }} $&i(VH)"
echo "ZAP il_{{ s.key }} $&i(VL)"
echo "ZAP vout_{{ s.key }} $&v(out)"
{% endfor %}
{% if toggled %}
* the sequence: {% for i in range(1, n + 1) %}{{ sts[i % n].key }} from {{ 0.1 + 10 * (i - 1) }} us{{ ", " if not loop.last }}{% endfor %}

* each state's current averaged over the last 0.5 us of its 10 us. A node that only leakage moves
* (the Wilson mirror's Y once MP4 lets go) takes microseconds to settle: sg13g2 wilson, typical,
* extracted, after the falling edge: 41 nA at 0.2 us, 1.6 nA at 5 us, 0.33 nA at 50 us. Static
* current is the settled state's; the current of a block that keeps switching is the energy row's.
alter VIN dc = {{ num(sts[0].vin * vddl) }}
{% if en %}
alter VEN dc = {{ num(sts[0].ven * vddl) }}
{% endif %}
tran 1n {{ 0.1 + 10 * n }}u
let isup = -i(VH) - i(VL)
{% for i in range(1, n + 1) %}
{% set s = sts[i % n] %}
{% set t = 100 + 10000 * i %}
meas tran it_{{ s.key }} avg isup from={{ t - 500 }}n to={{ t }}n
meas tran vt_{{ s.key }} avg v(out) from={{ t - 500 }}n to={{ t }}n
echo "ZAP it_{{ s.key }} $&it_{{ s.key }}"
echo "ZAP vt_{{ s.key }} $&vt_{{ s.key }}"
{% endfor %}
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
