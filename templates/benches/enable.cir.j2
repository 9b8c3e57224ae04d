{% from "benches/common.j2" import models, dut, out_edge %}
{#- Enable blocks only (spec rows 'applies_to: enable'). -#}
* zapshift bench: enable-to-output delay. IN held at VDDL; EN toggled at 50 MHz (50 % duty, 100 ps
* edges, first rising edge at 5 ns), {{ periods }} periods ({{ form }} form). Delay from EN crossing VDDL/2
* to OUT crossing VDDH/2, both EN edges, measured on cycles 2..{{ periods }} (cycle 1 leaves the DC state).
* Polarity: with IN high, EN high gives OUT = {{ "VSS (record invert: true)" if io.invert else "VDDH" }}; EN low rests the
* shifter in its IN = 0 state. ten_on: EN rise -> OUT {{ out_edge(io, "rise") }}; ten_off: EN fall -> OUT {{ out_edge(io, "fall") }}.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure>_c<cycle> <value>' lines)
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
VIN in 0 {{ num(vddl) }}
VEN en 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 9.9n 20n)
{{ dut(topology, block, cload, io) }}
.control
tran {{ tstep }} {{ 20 * periods + 5 }}n
meas tran vout_max max v(out) from=5n to={{ 20 * periods + 5 }}n
meas tran vout_min min v(out) from=5n to={{ 20 * periods + 5 }}n
echo "ZAP vout_max $&vout_max"
echo "ZAP vout_min $&vout_min"
{% for k in range(2, periods + 1) %}
meas tran ten_on_c{{ k }} trig v(en) val={{ num(vddl / 2) }} rise={{ k }} targ v(out) val={{ num(vddh / 2) }} {{ out_edge(io, "rise") }}={{ k }}
meas tran ten_off_c{{ k }} trig v(en) val={{ num(vddl / 2) }} fall={{ k }} targ v(out) val={{ num(vddh / 2) }} {{ out_edge(io, "fall") }}={{ k }}
echo "ZAP ten_on_c{{ k }} $&ten_on_c{{ k }}"
echo "ZAP ten_off_c{{ k }} $&ten_off_c{{ k }}"
{% endfor %}
{% if waves %}
wrdata {{ name }}_waves.txt v(en) v(out)
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
