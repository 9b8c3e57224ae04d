{% from "benches/common.j2" import models, dut, samples %}
* zapshift bench: transient at 50 MHz - delay, edges, duty, energy, swing on every edge
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}{% if mc %}, Monte Carlo {{ mc.n }} samples, seed {{ mc.seed }}{% endif %}

* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure> <value>' lines)
{{ models(corner.process, mc is not none) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
* ideal 50 MHz input: 50 % duty, 100 ps edges, first rising edge at 5 ns
VIN in 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 9.9n 20n)
{{ dut(topology, block, cload) }}
.control
{% call(sfx, reseed) samples(mc) %}
{{ reseed }}
tran 5p 65n
let pwr = -v(vddh)*i(VH) - v(vddl)*i(VL)
meas tran tpd_lh trig v(in) val={{ num(vddl / 2) }} rise=2 targ v(out) val={{ num(vddh / 2) }} rise=2
meas tran tpd_hl trig v(in) val={{ num(vddl / 2) }} fall=2 targ v(out) val={{ num(vddh / 2) }} fall=2
meas tran tr trig v(out) val={{ num(0.1 * vddh) }} rise=2 targ v(out) val={{ num(0.9 * vddh) }} rise=2
meas tran tf trig v(out) val={{ num(0.9 * vddh) }} fall=2 targ v(out) val={{ num(0.1 * vddh) }} fall=2
meas tran thi_in trig v(in) val={{ num(vddl / 2) }} rise=2 targ v(in) val={{ num(vddl / 2) }} fall=2
meas tran thi_out trig v(out) val={{ num(vddh / 2) }} rise=2 targ v(out) val={{ num(vddh / 2) }} fall=2
meas tran energy integ pwr from=23n to=43n
{% for k in range(3) %}
meas tran vhi{{ k }} max v(out) from={{ 5 + 20 * k }}n to={{ 15 + 20 * k }}n
meas tran vlo{{ k }} min v(out) from={{ 15 + 20 * k }}n to={{ 25 + 20 * k }}n
{% endfor %}
{% for f in figures %}
echo "ZAP {{ f }}{{ sfx }} $&{{ f }}"
{% endfor %}
{% if waves and not mc %}
wrdata {{ name }}_waves.txt v(in) v(out)
{% endif %}
{% endcall %}
echo "ZAP_DONE"
quit
.endc
.end
