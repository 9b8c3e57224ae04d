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
VIN in 0 PULSE(0 {{ num(vddl) }} 100n 1n 1n 10u 40u)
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
* input high from 0.1 us to 10.1 us, low after: each state's current averaged over the last
* 0.5 us of the 10 us after its edge. A node that only leakage moves (the Wilson mirror's Y once
* MP4 lets go) takes microseconds to settle: sg13g2 wilson, typical, extracted, after the falling
* edge: 41 nA at 0.2 us, 1.6 nA at 5 us, 0.33 nA at 50 us. Static current is the settled state's;
* the current of a block that keeps switching is the energy row's.
tran 1n 20.1u
let isup = -i(VH) - i(VL)
meas tran ith avg isup from=9.6u to=10.1u
meas tran itl avg isup from=19.6u to=20.1u
meas tran vth avg v(out) from=9.6u to=10.1u
meas tran vtl avg v(out) from=19.6u to=20.1u
echo "ZAP it_hi $&ith"
echo "ZAP it_lo $&itl"
echo "ZAP vt_hi $&vth"
echo "ZAP vt_lo $&vtl"
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
