{% from "benches/common.j2" import models, dut %}
* zapshift bench: Liberty characterisation (NLDM) of the block at one corner
* For each (input slew, output load) point: two input periods; the edges of period 2 are measured
* (period 1 leaves the DC state). Delay 50 % IN to 50 % OUT; transitions 10-90 %; the input slew is
* its 10-90 % time (the PULSE ramp is slew / 0.8). Input capacitance: charge the input source
* delivers over an input edge, divided by VDDL.{% if leakage %} Leakage: supply power with IN held low and high
* after toggling into each state (a bistable block's DC solution need not be the state it toggles into).{% endif %}

* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure>_<point> <value>' lines)
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
VIN in 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 10n 20n)
{{ dut(topology, block, cload) }}
.control
{% for p in points %}
* point {{ p.key }}: slew {{ num(p.slew) }} ns, load {{ num(p.load) }} pF
alter CL = {{ num(p.load * 1e-12) }}
alter @VIN[pulse] = [ 0 {{ num(vddl) }} {{ num(p.td * 1e-9) }} {{ num(p.ramp * 1e-9) }} {{ num(p.ramp * 1e-9) }} {{ num(p.pw * 1e-9) }} {{ num(p.per * 1e-9) }} ]
tran {{ num(p.step * 1e-9) }} {{ num(p.stop * 1e-9) }}
meas tran dr_{{ p.key }} trig v(in) val={{ num(vddl / 2) }} rise=2 targ v(out) val={{ num(vddh / 2) }} rise=2
meas tran df_{{ p.key }} trig v(in) val={{ num(vddl / 2) }} fall=2 targ v(out) val={{ num(vddh / 2) }} fall=2
meas tran tr_{{ p.key }} trig v(out) val={{ num(0.1 * vddh) }} rise=2 targ v(out) val={{ num(0.9 * vddh) }} rise=2
meas tran tf_{{ p.key }} trig v(out) val={{ num(0.9 * vddh) }} fall=2 targ v(out) val={{ num(0.1 * vddh) }} fall=2
meas tran si_{{ p.key }} trig v(in) val={{ num(0.1 * vddl) }} rise=2 targ v(in) val={{ num(0.9 * vddl) }} rise=2
meas tran qr_{{ p.key }} integ i(VIN) from={{ num(p.t_rise * 1e-9) }} to={{ num(p.t_rise_end * 1e-9) }}
meas tran qf_{{ p.key }} integ i(VIN) from={{ num(p.t_fall * 1e-9) }} to={{ num(p.t_fall_end * 1e-9) }}
echo "ZAP dr_{{ p.key }} $&dr_{{ p.key }}"
echo "ZAP df_{{ p.key }} $&df_{{ p.key }}"
echo "ZAP tr_{{ p.key }} $&tr_{{ p.key }}"
echo "ZAP tf_{{ p.key }} $&tf_{{ p.key }}"
echo "ZAP si_{{ p.key }} $&si_{{ p.key }}"
echo "ZAP qr_{{ p.key }} $&qr_{{ p.key }}"
echo "ZAP qf_{{ p.key }} $&qf_{{ p.key }}"
destroy all
{% endfor %}
{% if leakage %}
* leakage: IN high 100..400 ns, low after; each state averaged over 100 ns, 200 ns after its edge
alter @VIN[pulse] = [ 0 {{ num(vddl) }} 100n 1n 1n 300n 800n ]
tran 100p 700n
let pwr = -v(vddh)*i(VH) - v(vddl)*i(VL)
meas tran p_hi avg pwr from=300n to=400n
meas tran p_lo avg pwr from=600n to=700n
meas tran v_hi avg v(out) from=300n to=400n
meas tran v_lo avg v(out) from=600n to=700n
echo "ZAP p_hi $&p_hi"
echo "ZAP p_lo $&p_lo"
echo "ZAP v_hi $&v_hi"
echo "ZAP v_lo $&v_lo"
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
