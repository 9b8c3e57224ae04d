{% from "benches/common.j2" import models, dut %}
* zapshift bench: static current per channel, both input states, both rails (DC)
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
VIN in 0 0
{{ dut(topology, block, cload) }}
.control
{% for state, vin in (("lo", 0), ("hi", vddl)) %}
alter VIN dc = {{ num(vin) }}
op
echo "ZAP ih_{{ state }} $&i(VH)"
echo "ZAP il_{{ state }} $&i(VL)"
echo "ZAP vout_{{ state }} $&v(out)"
{% endfor %}
echo "ZAP_DONE"
quit
.endc
.end
