* Wilson current-mirror level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sky130/wilson.yaml
* (seed for the optimiser: nearest miss (trial 122) of an earlier sky130/wilson study; not signed off). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.49 l=0.15 nf=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.51 l=1 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XMN2 Z INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.54 l=0.5 nf=2 ad=1.6066 as=1.6066 pd=12.24 ps=12.24
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4.04 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.59 l=0.5 nf=1 ad=1.0411 as=1.0411 pd=7.76 ps=7.76
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.93 l=0.5 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=0.5 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4.69 l=0.5 nf=1 ad=1.3601 as=1.3601 pd=9.96 ps=9.96
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.35 l=0.5 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
* tapered driver: 4 stages, from node Z
XMND1 d1 Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.81 l=0.5 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
XMPD1 d1 Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.79 l=0.5 nf=1 ad=0.8091 as=0.8091 pd=6.16 ps=6.16
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.18 l=0.5 nf=2 ad=2.6622 as=2.6622 pd=19.52 ps=19.52
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.6 l=0.5 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=11.04 l=0.5 nf=3 ad=3.2016 as=3.2016 pd=23.82 ps=23.82
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=33.04 l=0.5 nf=7 ad=9.5816 as=9.5816 pd=70.14 ps=70.14
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=81.76 l=0.5 nf=16 ad=23.7104 as=23.7104 pd=172.8 ps=172.8

.ends wilson
