{% from "benches/common.j2" import models, dut, out_edge %}
{#- drive: the node of the input pin whose arc to OUT is measured (in, or en for an enable block);
    io: the block's pins and polarity (sim.BlockIO; none: a plain block); held: the nodes of the
    other input pins, held at VDDL (their enabling level) while the arc is measured; leak: the
    leakage plan (views.leakage_plan), or none. -#}
{% set drive = drive | default("in") %}
{% set held = held | default([]) %}
{% set src = "V" ~ (drive | upper) %}
* zapshift bench: Liberty characterisation (NLDM) of the block at one corner{% if drive != "in" %}, arc {{ drive | upper }} -> OUT{% endif %}

* For each (input slew, output load) point: two input periods; the edges of period 2 are measured
* (period 1 leaves the DC state). Delay 50 % {{ drive | upper }} to 50 % OUT; transitions 10-90 %; the input slew is
* its 10-90 % time (the PULSE ramp is slew / 0.8). Input capacitance: charge the input source
* delivers over an input edge, divided by VDDL.{% if leak %} Leakage: supply power in each input state
* after toggling into it (a bistable block's DC solution need not be the state it toggles into).{% endif %}

{% if held %}
* held at VDDL while {{ drive | upper }} toggles: {{ held | map("upper") | join(", ") }}
{% endif %}
* block {{ topology }} on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure>_<point> <value>' lines)
{{ models(corner.process) }}
.temp {{ corner.temp }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
{{ src }} {{ drive }} 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 10n 20n)
{% for n in held %}
V{{ n | upper }} {{ n }} 0 PULSE({{ num(vddl) }} {{ num(vddl) }} 0 1n 1n 1u 2u)
{% endfor %}
{{ dut(topology, block, cload, io) }}
.control
{% for p in points %}
* point {{ p.key }}: slew {{ num(p.slew) }} ns, load {{ num(p.load) }} pF
alter CL = {{ num(p.load * 1e-12) }}
alter @{{ src }}[pulse] = [ 0 {{ num(vddl) }} {{ num(p.td * 1e-9) }} {{ num(p.ramp * 1e-9) }} {{ num(p.ramp * 1e-9) }} {{ num(p.pw * 1e-9) }} {{ num(p.per * 1e-9) }} ]
tran {{ num(p.step * 1e-9) }} {{ num(p.stop * 1e-9) }}
meas tran dr_{{ p.key }} trig v({{ drive }}) val={{ num(vddl / 2) }} {{ out_edge(io, "rise") }}=2 targ v(out) val={{ num(vddh / 2) }} rise=2
meas tran df_{{ p.key }} trig v({{ drive }}) val={{ num(vddl / 2) }} {{ out_edge(io, "fall") }}=2 targ v(out) val={{ num(vddh / 2) }} fall=2
meas tran tr_{{ p.key }} trig v(out) val={{ num(0.1 * vddh) }} rise=2 targ v(out) val={{ num(0.9 * vddh) }} rise=2
meas tran tf_{{ p.key }} trig v(out) val={{ num(0.9 * vddh) }} fall=2 targ v(out) val={{ num(0.1 * vddh) }} fall=2
meas tran si_{{ p.key }} trig v({{ drive }}) val={{ num(0.1 * vddl) }} rise=2 targ v({{ drive }}) val={{ num(0.9 * vddl) }} rise=2
meas tran qr_{{ p.key }} integ i({{ src }}) from={{ num(p.t_rise * 1e-9) }} to={{ num(p.t_rise_end * 1e-9) }}
meas tran qf_{{ p.key }} integ i({{ src }}) from={{ num(p.t_fall * 1e-9) }} to={{ num(p.t_fall_end * 1e-9) }}
echo "ZAP dr_{{ p.key }} $&dr_{{ p.key }}"
echo "ZAP df_{{ p.key }} $&df_{{ p.key }}"
echo "ZAP tr_{{ p.key }} $&tr_{{ p.key }}"
echo "ZAP tf_{{ p.key }} $&tf_{{ p.key }}"
echo "ZAP si_{{ p.key }} $&si_{{ p.key }}"
echo "ZAP qr_{{ p.key }} $&qr_{{ p.key }}"
echo "ZAP qf_{{ p.key }} $&qf_{{ p.key }}"
destroy all
{% endfor %}
{% if leak %}
* leakage: {{ leak.comment }}; each state averaged over 100 ns, 200 ns after its edge
{% for s in leak.sources %}
alter @V{{ s.node | upper }}[pulse] = [ 0 {{ num(vddl) }} {{ num(s.td) }} 1n 1n {{ num(s.pw) }} {{ num(s.per) }} ]
{% endfor %}
tran 100p {{ num(leak.stop) }}
let pwr = -v(vddh)*i(VH) - v(vddl)*i(VL)
{% for s in leak.states %}
meas tran p_{{ s.key }} avg pwr from={{ num(s.t0) }} to={{ num(s.t1) }}
{% endfor %}
{% for s in leak.states %}
meas tran v_{{ s.key }} avg v(out) from={{ num(s.t0) }} to={{ num(s.t1) }}
{% endfor %}
{% for s in leak.states %}
echo "ZAP p_{{ s.key }} $&p_{{ s.key }}"
{% endfor %}
{% for s in leak.states %}
echo "ZAP v_{{ s.key }} $&v_{{ s.key }}"
{% endfor %}
{% endif %}
echo "ZAP_DONE"
quit
.endc
.end
