* Cross-coupled, with enable level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/cross_coupled_en.spice.j2 with netlists/sky130/cross_coupled_en.yaml
* (hand re-size for en_hold after extraction (was 40 % of VDDH, fs/-40 C/x0.9, VDDH first): with VDDL off, Q, QB, d1 follow their capacitive dividers until the devices conduct, so each is coupled to its EN-low level by gate area, not drive: QB up (stage-1 PMOS L 0.5->1.0, MP2 L 1.0->2.0), Q down (MN2 2.8->4.2), d1 down (stage-2 NMOS L 0.5->0.75). Extracted, CI: en_hold 1.4 %, still 1.5 % with +2 fF on QB; duty 4.0->1.9 %, trf 0.94 ns. A 2/4-stage driver on Q fails (100 %): Q floats at half VDDH until VDDL is up. Still 3 stages tapping QB). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at VSS.
.subckt cross_coupled_en IN EN OUT VDDL VDDH VSS
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
XMNA1 A IN NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2 NA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 A IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA2 A EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMPI AB A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.64 l=0.15 nf=1 ad=0.4756 as=0.4756 pd=3.86 ps=3.86

* HV pull-downs: AB pulls QB, A pulls Q (Q follows AB)
XMN1 QB AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMN2 Q A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.53 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP2 Q QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 d1 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.54 l=1 nf=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.75 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMND3 OUT d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35.2 l=0.5 nf=8 ad=10.208 as=10.208 pd=75.04 ps=75.04
XMPD3 OUT d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=89.6 l=0.5 nf=16 ad=25.984 as=25.984 pd=188.48 ps=188.48


.ends cross_coupled_en
