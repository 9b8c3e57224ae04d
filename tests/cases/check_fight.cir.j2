* Direct check of the hand contention ratio: the pull-down sized at the hand minimum, fingered as a
* netlist would draw it, fights the chosen pull-up at the worst corner; V(x) should sit near VDDH/2.
{% for ln in lib_lines(corner) %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}
.temp {{ temp }}
VH vh 0 {{ num(vddh) }}
VG g 0 {{ num(vg) }}
{{ dev("PU", "hv_pmos", "x", "0", "vh", "vh", pu_w, pu_l) }}
{{ dev("PD", "hv_nmos", "x", "g", "0", "0", w_pd, l_pd, nf) }}
.control
op
echo "ZAP vx $&v(x)"
echo "ZAP_DONE"
quit
.endc
.end
