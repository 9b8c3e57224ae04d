* Wilson current-mirror level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sky130/wilson.yaml
* (optimiser: trial 0 of study zapshift-sky130-wilson-d8ac8ad9a55a (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=0.45 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.7 l=0.22 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.52 l=0.5 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMN2 Z INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.66 l=0.5 nf=2 ad=1.9314 as=1.9314 pd=14.48 ps=14.48
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.52 l=0.5 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.1 l=0.5 nf=2 ad=2.639 as=2.639 pd=19.36 ps=19.36
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.16 l=0.5 nf=1 ad=0.9164 as=0.9164 pd=6.9 ps=6.9
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5 nf=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.46 l=0.5 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.51 l=0.5 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
* tapered driver: 4 stages, from node Z
XMND1 d1 Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD1 d1 Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.64 l=0.5 nf=1 ad=0.7656 as=0.7656 pd=5.86 ps=5.86
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.65 l=0.5 nf=3 ad=2.2185 as=2.2185 pd=17.04 ps=17.04
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8.96 l=0.5 nf=2 ad=2.5984 as=2.5984 pd=19.08 ps=19.08
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=37.18 l=0.5 nf=11 ad=10.7822 as=10.7822 pd=80.74 ps=80.74
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=81 l=0.5 nf=15 ad=23.49 as=23.49 pd=170.7 ps=170.7

.ends wilson
