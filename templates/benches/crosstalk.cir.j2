{% from "benches/common.j2" import models %}
* zapshift bench: crosstalk in a bank of {{ channels }} channels of {{ topology }} ({{ view }} netlist)
* {{ title }}
* Every OUT carries the 2 pF load. Toggling inputs: 50 MHz, 50 % duty, 100 ps edges, first rising
* edge at 5 ns; quiet inputs held at {{ "VDDL (OUT high)" if quiet_level == "hi" else "VSS (OUT low)" }}.
* bank on {{ kit.name }}, corner {{ corner.name }}
* Run by hand: ngspice -b {{ name }}.cir   (prints 'ZAP <figure> <value>' lines)
{{ models(corner.process) }}
.temp {{ corner.temp }}
.include {{ block }}
VL vddl 0 {{ num(vddl) }}
VH vddh 0 {{ num(vddh) }}
{% for k in range(channels) %}
{% if k in toggling %}
VIN{{ k }} in{{ k }} 0 PULSE(0 {{ num(vddl) }} 5n 100p 100p 9.9n 20n)
{% else %}
VIN{{ k }} in{{ k }} 0 {{ num(vddl if quiet_level == "hi" else 0) }}
{% endif %}
{% if enable %}
VEN{{ k }} en{{ k }} 0 {{ num(vddl) }}
{% endif %}
CL{{ k }} out{{ k }} 0 {{ cload }}
{% endfor %}
XBANK {{ bank_pins | join(" ") }} {{ subckt }}
.control
tran {{ tstep }} {{ 20 * periods + 5 }}n
{% for k in range(channels) %}
{% if k in toggling %}
{% for c in range(2, periods + 1) %}
meas tran tpd_lh{{ k }}_c{{ c }} trig v(in{{ k }}) val={{ num(vddl / 2) }} rise={{ c }} targ v(out{{ k }}) val={{ num(vddh / 2) }} rise={{ c }}
meas tran tpd_hl{{ k }}_c{{ c }} trig v(in{{ k }}) val={{ num(vddl / 2) }} fall={{ c }} targ v(out{{ k }}) val={{ num(vddh / 2) }} fall={{ c }}
meas tran thi_in{{ k }}_c{{ c }} trig v(in{{ k }}) val={{ num(vddl / 2) }} rise={{ c }} targ v(in{{ k }}) val={{ num(vddl / 2) }} fall={{ c }}
meas tran thi_out{{ k }}_c{{ c }} trig v(out{{ k }}) val={{ num(vddh / 2) }} rise={{ c }} targ v(out{{ k }}) val={{ num(vddh / 2) }} fall={{ c }}
echo "ZAP tpd_lh{{ k }}_c{{ c }} $&tpd_lh{{ k }}_c{{ c }}"
echo "ZAP tpd_hl{{ k }}_c{{ c }} $&tpd_hl{{ k }}_c{{ c }}"
echo "ZAP thi_in{{ k }}_c{{ c }} $&thi_in{{ k }}_c{{ c }}"
echo "ZAP thi_out{{ k }}_c{{ c }} $&thi_out{{ k }}_c{{ c }}"
{% endfor %}
{% else %}
* quiet output {{ k }}: its largest excursion from its level after the first input edge
meas tran qmax{{ k }} max v(out{{ k }}) from=5n to={{ 20 * periods + 5 }}n
meas tran qmin{{ k }} min v(out{{ k }}) from=5n to={{ 20 * periods + 5 }}n
echo "ZAP qmax{{ k }} $&qmax{{ k }}"
echo "ZAP qmin{{ k }} $&qmin{{ k }}"
{% endif %}
{% endfor %}
echo "ZAP_DONE"
quit
.endc
.end
