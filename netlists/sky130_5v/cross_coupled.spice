* Cross-coupled level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A), 5 V high side
* Rendered from templates/blocks/cross_coupled.spice.j2 with netlists/sky130_5v/cross_coupled.yaml
* (5 V re-sizing of the first cut against vstress (sized by hand from swept ngspice runs, Dec 2026; MN1/MN2 4.0 um and MP1/MP2 kept: contention 10.1 over the 5 V hand minimum 9.56). (1) MNI 0.95/0.15 -> 0.42/0.15 um: INB falls later at the IN rise, so MN2 lets go of Q when QB is already lower and MP2 conducts; (2) driver stage 1 and its dummy copy on QB 0.42/0.42 -> 2.0/4.0 um: about 10 fF more on Q and QB against the gate charge MN1/MN2 put on them when they switch off (tt 27 C, 5.0 V, schematic: Q undershoot 0.54 -> 0.24 V at the IN rise, QB 0.55 -> 0.31 V at the IN fall). Extracted, full corners: vstress 98.5 % worst at VDDH 5.0 / 4.5 V (was 103 %), every other row held; still 106-108 % at VDDH 5.5 V, where no sizing holds it (Miller overshoot of every HV gate node and of INB against an allowed voltage equal to the rail)). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt cross_coupled IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.64 l=0.15 nf=1 ad=0.4756 as=0.4756 pd=3.86 ps=3.86

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.53 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Q QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.53 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD1 d1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.88 l=0.5 nf=1 ad=0.5452 as=0.5452 pd=4.34 ps=4.34
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4.1 l=0.5 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.44 l=0.5 nf=2 ad=2.4476 as=2.4476 pd=18.04 ps=18.04
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.76 l=0.5 nf=2 ad=2.8304 as=2.8304 pd=20.68 ps=20.68
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.84 l=0.5 nf=8 ad=10.9736 as=10.9736 pd=80.32 ps=80.32
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* dummy load balancing node QB against the driver's first stage
XMNX VSS QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPX VDDH QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cross_coupled
