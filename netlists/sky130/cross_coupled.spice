* Cross-coupled level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/cross_coupled.spice.j2 with netlists/sky130/cross_coupled.yaml
* (optimiser: trial 61 of study zapshift-sky130-cross_coupled-0f11e40a25a6 (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt cross_coupled IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.45 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 nf=1 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.64 l=0.5 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.64 l=0.5 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.71 l=1 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
XMP2 Q QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.71 l=1 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 d1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.48 l=0.5 nf=1 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.9 l=0.5 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.96 l=0.5 nf=2 ad=2.0184 as=2.0184 pd=15.08 ps=15.08
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7.36 l=0.5 nf=2 ad=2.1344 as=2.1344 pd=15.88 ps=15.88
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=38.5 l=0.5 nf=11 ad=11.165 as=11.165 pd=83.38 ps=83.38
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=77.22 l=0.5 nf=18 ad=22.3938 as=22.3938 pd=164.88 ps=164.88

* dummy load balancing node QB against the driver's first stage
XMNX VSS QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX VDDH QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cross_coupled
