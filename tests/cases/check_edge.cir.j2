* Direct check of the hand output-stage sizing: the last stage alone, a 20 ps input step, 2 pF load.
{% for ln in lib_lines("tt") %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}
.temp 27
VH vh 0 {{ num(vddh) }}
VI in 0 PULSE(0 {{ num(vddh) }} 1n 20p 20p 5n 10n)
{{ dev("P", "hv_pmos", "out", "in", "vh", "vh", wp, l_p, nfp) }}
{{ dev("N", "hv_nmos", "out", "in", "0", "0", wn, l_n, nfn) }}
CL out 0 2p
.control
tran 5p 12n
meas tran tf trig v(out) val={{ num(0.9 * vddh) }} fall=1 targ v(out) val={{ num(0.1 * vddh) }} fall=1
meas tran tr trig v(out) val={{ num(0.1 * vddh) }} rise=1 targ v(out) val={{ num(0.9 * vddh) }} rise=1
echo "ZAP tf $&tf"
echo "ZAP tr $&tr"
echo "ZAP_DONE"
quit
.endc
.end
