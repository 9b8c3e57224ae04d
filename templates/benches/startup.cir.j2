{% from "benches/common.j2" import models, dut %}
* zapshift bench: supply sequencing. One rail ramps (100 ns) at 0.1 us, the other at 1.1 us;
* the input sits at {{ "logic 1 (follows VDDL)" if state == "hi" else "logic 0" }}. OUT must settle to the correct level
* and no current may stay flowing once settled.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}, {{ first }} first
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
{% set t_l = 0.1e-6 if first == "vddl" else 1.1e-6 %}
{% set t_h = 0.1e-6 if first == "vddh" else 1.1e-6 %}
VL vddl 0 PWL(0 0 {{ num(t_l) }} 0 {{ num(t_l + 100e-9) }} {{ num(vddl) }})
VH vddh 0 PWL(0 0 {{ num(t_h) }} 0 {{ num(t_h + 100e-9) }} {{ num(vddh) }})
{% if state == "hi" %}
* the input driver lives on the VDDL rail: its logic 1 follows the rail
VIN in 0 PWL(0 0 {{ num(t_l) }} 0 {{ num(t_l + 100e-9) }} {{ num(vddl) }})
{% else %}
VIN in 0 0
{% endif %}
{{ dut(topology, block, cload) }}
.control
tran 1n 3.2u
* last rail at 90 % at 1.1 us + 90 ns; settled when OUT last leaves the band around its target
let target = {{ num(vddh if state == "hi" else 0) }}
let band = {{ num(0.1 * vddh) }}
let err = abs(v(out) - target) - band
meas tran tlast when err=0 cross=LAST
meas tran vend avg v(out) from=3.0u to=3.2u
let ipwr = -i(VH) - i(VL)
meas tran iend avg ipwr from=3.0u to=3.2u
echo "ZAP tlast $&tlast"
echo "ZAP vend $&vend"
echo "ZAP iend $&iend"
echo "ZAP_DONE"
quit
.endc
.end
