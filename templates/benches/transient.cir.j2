{% from "benches/common.j2" import models, dut, samples, en_on, out_edge %}
{% set inv = io.invert if io else false %}
* zapshift bench: transient at 50 MHz - delay, edges, duty, energy, swing on every edge
* {{ form }} form: {{ periods }} input periods; figures of cycle 1 (the first edges out of the DC state)
* serve the swing only, delay/edges/duty are measured on cycles 2..{{ periods }}, energy averaged over them.
* Polarity: OUT = {{ "not IN (record invert: true): an IN rise is followed by an OUT fall" if inv else "IN" }}.
* tpd_lh / tpd_hl: delay to the OUT rise / fall; thi_out: time OUT spends in the level of IN high.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}{% if mc %}, Monte Carlo {{ mc.n }} samples, seed {{ mc.seed }}{% endif %}

* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure>_c<cycle> <value>' lines)
{{ models(corner.process, mc is not none) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
* ideal 50 MHz input: 50 % duty, 100 ps edges, first rising edge at 5 ns
VIN in 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 9.9n 20n)
{{ en_on(io, vddl) -}}
{{ dut(topology, block, cload, io) }}
.control
{% call(sfx, reseed) samples(mc) %}
{{ reseed }}
tran {{ tstep }} {{ 20 * periods + 5 }}n
let pwr = -v(vddh)*i(VH) - v(vddl)*i(VL)
{% for k in range(1, periods + 1) %}
{% set t0 = 5 + 20 * (k - 1) %}
{% set th, tl = (t0 + 10, t0) if inv else (t0, t0 + 10) %}
meas tran vhi_c{{ k }} max v(out) from={{ th }}n to={{ th + 10 }}n
meas tran vlo_c{{ k }} min v(out) from={{ tl }}n to={{ tl + 10 }}n
{% if k > 1 %}
meas tran tpd_lh_c{{ k }} trig v(in) val={{ num(vddl / 2) }} {{ out_edge(io, "rise") }}={{ k }} targ v(out) val={{ num(vddh / 2) }} rise={{ k }}
meas tran tpd_hl_c{{ k }} trig v(in) val={{ num(vddl / 2) }} {{ out_edge(io, "fall") }}={{ k }} targ v(out) val={{ num(vddh / 2) }} fall={{ k }}
meas tran tr_c{{ k }} trig v(out) val={{ num(0.1 * vddh) }} rise={{ k }} targ v(out) val={{ num(0.9 * vddh) }} rise={{ k }}
meas tran tf_c{{ k }} trig v(out) val={{ num(0.9 * vddh) }} fall={{ k }} targ v(out) val={{ num(0.1 * vddh) }} fall={{ k }}
meas tran thi_in_c{{ k }} trig v(in) val={{ num(vddl / 2) }} rise={{ k }} targ v(in) val={{ num(vddl / 2) }} fall={{ k }}
meas tran thi_out_c{{ k }} trig v(out) val={{ num(vddh / 2) }} {{ out_edge(io, "rise") }}={{ k }} targ v(out) val={{ num(vddh / 2) }} {{ out_edge(io, "fall") }}={{ k }}
{% endif %}
{% endfor %}
* energy per cycle: both rails, cycles 2..{{ periods }} (each window starts 2 ns before a rising edge)
meas tran energy integ pwr from=23n to={{ 23 + 20 * (periods - 1) }}n
let energy = energy / {{ periods - 1 }}
{% for k in range(1, periods + 1) %}
{% for f in (["vhi", "vlo"] + (per_cycle if k > 1 else [])) %}
echo "ZAP {{ f }}_c{{ k }}{{ sfx }} $&{{ f }}_c{{ k }}"
{% endfor %}
{% endfor %}
echo "ZAP energy{{ sfx }} $&energy"
{% if stress and not mc %}
* device voltage stress (spec row vstress): the largest |V| over the run across each terminal pair
* of the block's transistors (pairs from the block netlist, ratings in the kit file)
{% for k, e in stress.items() %}
let {{ k }} = {{ e }}
echo "ZAP {{ k }} $&{{ k }}"
{% endfor %}
{% endif %}
{% if waves and not mc %}
wrdata {{ name }}_waves.txt v(in) v(out)
{% endif %}
{% endcall %}
echo "ZAP_DONE"
quit
.endc
.end
