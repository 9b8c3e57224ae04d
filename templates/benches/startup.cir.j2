{% from "benches/common.j2" import models, dut, en_on %}
{% set want_high = io.out_high(state == "hi") if io else state == "hi" %}
* zapshift bench: supply sequencing. The first rail ramps at 0.1 us, the second 1 us after the
* first is up; ramps take {{ num(ramp * 1e9) }} ns. The input sits at {{ "logic 1 (follows VDDL)" if state == "hi" else "logic 0" }}.
* OUT must settle to the correct level ({{ "VDDH" if want_high else "VSS" }}{{ ", the block inverts" if io and io.invert else "" }}) and no current may stay flowing once settled.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}, {{ first }} first
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
* Gear integration: the trapezoidal rule rings at the output's sub-ns edges under this bench's
* ramp/100 time step (OUT 0.3 V above VDDH and d-nodes 0.1 V below VSS at 5 V, gone at a 10 ps
* step or with Gear at the same speed); the stress row reads these peaks
.option method=gear
{% set t1 = 0.1e-6 %}
{% set t2 = t1 + ramp + 1e-6 %}
{% set t_l = t1 if first == "vddl" else t2 %}
{% set t_h = t1 if first == "vddh" else t2 %}
{% set t_end = t2 + ramp + 2e-6 %}
VL vddl 0 PWL(0 0 {{ num(t_l) }} 0 {{ num(t_l + ramp) }} {{ num(vddl) }})
VH vddh 0 PWL(0 0 {{ num(t_h) }} 0 {{ num(t_h + ramp) }} {{ num(vddh) }})
{% set rail_l = "PWL(0 0 " ~ num(t_l) ~ " 0 " ~ num(t_l + ramp) ~ " " ~ num(vddl) ~ ")" %}
{% if state == "hi" %}
* the input driver lives on the VDDL rail: its logic 1 follows the rail
VIN in 0 {{ rail_l }}
{% else %}
VIN in 0 0
{% endif %}
{{ en_on(io, vddl, rail_l) -}}
{{ dut(topology, block, cload, io) }}
.control
tran {{ num(ramp / 100) }} {{ num(t_end) }}
* settled when OUT last leaves the band of +-10 % VDDH around its target
let target = {{ num(vddh if want_high else 0) }}
let err = abs(v(out) - target) - {{ num(0.1 * vddh) }}
meas tran tlast when err=0 cross=LAST
meas tran vend avg v(out) from={{ num(t_end - 0.2e-6) }} to={{ num(t_end) }}
let isup = -i(VH) - i(VL)
meas tran iend avg isup from={{ num(t_end - 0.2e-6) }} to={{ num(t_end) }}
echo "ZAP tlast $&tlast"
echo "ZAP vend $&vend"
echo "ZAP iend $&iend"
echo "ZAP t_rails {{ num(t2 + 0.9 * ramp) }}"
{% if stress %}
* device voltage stress (spec row vstress): the largest |V| over the whole sequence across each
* terminal pair of the block's transistors
{% for k, e in stress.items() %}
let {{ k }} = {{ e }}
echo "ZAP {{ k }} $&{{ k }}"
{% endfor %}
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
