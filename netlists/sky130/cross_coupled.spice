* Cross-coupled level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/cross_coupled.spice.j2 with netlists/sky130/cross_coupled.yaml
* (optimiser: trial 61 of study zapshift-sky130-cross_coupled-2ef116a21f83 (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt cross_coupled IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.58 l=0.15 nf=1 ad=0.4582 as=0.4582 pd=3.74 ps=3.74

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.72 l=0.5 nf=1 ad=0.7888 as=0.7888 pd=6.02 ps=6.02
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.72 l=0.5 nf=1 ad=0.7888 as=0.7888 pd=6.02 ps=6.02
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.77 l=1 nf=1 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
XMP2 Q QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.77 l=1 nf=1 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 d1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.48 l=0.5 nf=1 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.15 l=0.5 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.62 l=0.5 nf=2 ad=2.2098 as=2.2098 pd=16.4 ps=16.4
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7.68 l=0.5 nf=2 ad=2.2272 as=2.2272 pd=16.52 ps=16.52
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=39.15 l=0.5 nf=9 ad=11.3535 as=11.3535 pd=83.52 ps=83.52
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80.07 l=0.5 nf=17 ad=23.2203 as=23.2203 pd=170 ps=170

* dummy load balancing node QB against the driver's first stage
XMNX VSS QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX VDDH QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cross_coupled
