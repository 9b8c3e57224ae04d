* zapshift hand analysis: typical I-V curves and switched capacitances, {{ kit.name }}, {{ corner }} 27 C
* Run by hand: ngspice -b devcurves.cir  (writes iv_*.txt beside it)
{% for ln in lib_lines(corner) %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}
.temp 27

* --- output I-V at full gate drive (VDDH), drain swept 0..VDDH
VDN dn 0 0
VGN gn 0 {{ num(vddh) }}
{{ dev("NIV", "hv_nmos", "dn", "gn", "0", "0", wu, lmin.hv_nmos) }}
VSP sp 0 {{ num(vddh) }}
VDP dp 0 {{ num(vddh) }}
{{ dev("PIV", "hv_pmos", "dp", "0", "sp", "sp", wu, lmin.hv_pmos) }}

* --- switched capacitance: ramp a terminal over the full swing in 1 ns, integrate the charge
VCGN cgn 0 PWL(0 0 0.5n 0 1.5n {{ num(vddh) }})
{{ dev("NCG", "hv_nmos", "0", "cgn", "0", "0", wu, lmin.hv_nmos) }}
VCGS cgs 0 {{ num(vddh) }}
VCGP cgp 0 PWL(0 {{ num(vddh) }} 0.5n {{ num(vddh) }} 1.5n 0)
{{ dev("PCG", "hv_pmos", "cgs", "cgp", "cgs", "cgs", wu, lmin.hv_pmos) }}
VCDN cdn 0 PWL(0 0 0.5n 0 1.5n {{ num(vddh) }})
{{ dev("NCD", "hv_nmos", "cdn", "0", "0", "0", wu, lmin.hv_nmos) }}
VCDS cds 0 {{ num(vddh) }}
VCDP cdp 0 PWL(0 {{ num(vddh) }} 0.5n {{ num(vddh) }} 1.5n 0)
{{ dev("PCD", "hv_pmos", "cdp", "cds", "cds", "cds", wu, lmin.hv_pmos) }}

.control
dc VDN 0 {{ num(vddh) }} {{ num(vddh / 100) }}
wrdata iv_hv_nmos.txt -i(VDN)
dc VDP {{ num(vddh) }} 0 {{ num(-vddh / 100) }}
wrdata iv_hv_pmos.txt i(VDP)
tran 5p 2n
meas tran qgn integ i(VCGN) from=0.4n to=2n
meas tran qgp integ i(VCGP) from=0.4n to=2n
meas tran qdn integ i(VCDN) from=0.4n to=2n
meas tran qdp integ i(VCDP) from=0.4n to=2n
echo "ZAP qgn $&qgn"
echo "ZAP qgp $&qgp"
echo "ZAP qdn $&qdn"
echo "ZAP qdp $&qdp"
echo "ZAP_DONE"
quit
.endc
.end
