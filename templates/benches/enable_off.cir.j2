{% from "benches/common.j2" import models, dut %}
{#- Enable blocks only (spec rows 'applies_to: enable'). -#}
* zapshift bench: EN held low through power-up. The first rail ramps at 0.1 us, the second 1 us
* after the first is up; ramps take {{ num(ramp * 1e9) }} ns ({{ first }} first), as in the start-up bench.
* EN is held at VSS throughout; IN {{ {"lo": "held at logic 0", "hi": "at logic 1 (follows the VDDL rail)",
   "tog": "toggling at 50 MHz (100 ps edges) between 0 and the VDDL rail"}[state] }}.
* OUT must stay at VSS (the power switch it drives held off): the figure is max v(OUT) over the whole
* run, held under 10 % of VDDH = {{ num(0.1 * vddh) }} V.
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir
{{ models(corner.process) }}
.temp {{ corner.temp }}
{% set t1 = 0.1e-6 %}
{% set t2 = t1 + ramp + 1e-6 %}
{% set t_l = t1 if first == "vddl" else t2 %}
{% set t_h = t1 if first == "vddh" else t2 %}
{% set t_end = t2 + ramp + 2e-6 %}
VL vddl 0 PWL(0 0 {{ num(t_l) }} 0 {{ num(t_l + ramp) }} {{ num(vddl) }})
VH vddh 0 PWL(0 0 {{ num(t_h) }} 0 {{ num(t_h + ramp) }} {{ num(vddh) }})
VEN en 0 0
{% if state == "hi" %}
* the input driver lives on the VDDL rail: its logic 1 follows the rail
VIN in 0 PWL(0 0 {{ num(t_l) }} 0 {{ num(t_l + ramp) }} {{ num(vddl) }})
{% elif state == "tog" %}
* a 50 MHz clock whose logic 1 is the VDDL rail (the input driver lives on it)
VCK ck 0 PULSE(0 1 5n 100p 100p 9.9n 20n)
BIN in 0 V = v(ck) * v(vddl)
{% else %}
VIN in 0 0
{% endif %}
{{ dut(topology, block, cload, io) }}
.control
tran {{ num(ramp / 100) }} {{ num(t_end) }}
meas tran vmax max v(out) from=0 to={{ num(t_end) }}
* information: where OUT ends (a latch that powered up in the wrong state stays there)
meas tran vend avg v(out) from={{ num(t_end - 0.2e-6) }} to={{ num(t_end) }}
echo "ZAP vmax $&vmax"
echo "ZAP vend $&vend"
echo "ZAP_DONE"
quit
.endc
.end
