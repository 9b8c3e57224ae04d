* Cross-coupled, with enable level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/cross_coupled_en.spice.j2 with netlists/sky130/cross_coupled_en.yaml
* (hand re-size at the CI corners (issue 14): the first cut failed istatic/istatic_en (14.1 nA at ff/27 C/high, 3.4 um of LV PMOS leaking in the enable gate), trf (1.06 ns at ss/125 C) and en_hold (59 % of VDDH, VDDH first at sf/-40 C: the symmetric latch powered up either way). Now: the signed-off cross_coupled shifter behind a minimum-size enable gate; latch pull-ups sized apart (MP1 0.6/0.53 strong, MP2 0.42/1.0 weak) and no dummy on Q, so with EN low and VDDH first the latch powers up with QB high; a 3-stage driver tapping QB (the strong pull-up drives the tapped node), last stage 35.2/89.6 um for trf at ss/125 C). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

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
XMN2 Q A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.53 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP2 Q QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 d1 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.54 l=0.5 nf=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMND3 OUT d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35.2 l=0.5 nf=8 ad=10.208 as=10.208 pd=75.04 ps=75.04
XMPD3 OUT d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=89.6 l=0.5 nf=16 ad=25.984 as=25.984 pd=188.48 ps=188.48


.ends cross_coupled_en
