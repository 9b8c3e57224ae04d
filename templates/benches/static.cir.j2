{% from "benches/common.j2" import models, dut %}
* zapshift bench: static current per channel, both input states, both rails
* {{ form }} form: DC operating points{% if toggled %}, and the states reached by toggling the input in a transient (a bistable block's DC solution need not be the state it toggles into){% endif %}.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
{% if toggled %}
VIN in 0 PULSE(0 {{ num(vddl) }} 100n 1n 1n 300n 800n)
{% else %}
VIN in 0 0
{% endif %}
{{ dut(topology, block, cload) }}
.control
{% for state, vin in (("lo", 0), ("hi", vddl)) %}
alter VIN dc = {{ num(vin) }}
op
echo "ZAP ih_{{ state }} $&i(VH)"
echo "ZAP il_{{ state }} $&i(VL)"
echo "ZAP vout_{{ state }} $&v(out)"
{% endfor %}
{% if toggled %}
* input high 100..400 ns, low after: measure each state 100 ns after its edge settled
tran 100p 700n
let isup = -i(VH) - i(VL)
meas tran ith avg isup from=300n to=400n
meas tran itl avg isup from=600n to=700n
meas tran vth avg v(out) from=300n to=400n
meas tran vtl avg v(out) from=600n to=700n
echo "ZAP it_hi $&ith"
echo "ZAP it_lo $&itl"
echo "ZAP vt_hi $&vth"
echo "ZAP vt_lo $&vtl"
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
