* Wilson current-mirror level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sky130/wilson.yaml
* (seed for the optimiser: trial 185 (431.6 um^2) of an earlier sky130/wilson study, feasible at the CI corners of the time; not signed off (it missed the full-corner sign-off then: the study adds the fs/-40 C/low corner and settled static windows)). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.71 l=0.45 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.22 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XMN2 Z INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.38 l=0.5 nf=2 ad=1.5602 as=1.5602 pd=11.92 ps=11.92
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.45 l=2 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.64 l=0.5 nf=1 ad=1.0556 as=1.0556 pd=7.86 ps=7.86
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.06 l=0.5 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=1.5 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.61 l=0.5 nf=1 ad=1.0469 as=1.0469 pd=7.8 ps=7.8
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.16 l=0.5 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
* tapered driver: 4 stages, from node Z
XMND1 d1 Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.51 l=0.5 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XMPD1 d1 Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.11 l=0.5 nf=1 ad=0.6119 as=0.6119 pd=4.8 ps=4.8
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8.44 l=0.5 nf=2 ad=2.4476 as=2.4476 pd=18.04 ps=18.04
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.7 l=0.5 nf=2 ad=2.523 as=2.523 pd=18.56 ps=18.56
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=11.82 l=0.5 nf=3 ad=3.4278 as=3.4278 pd=25.38 ps=25.38
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35.91 l=0.5 nf=9 ad=10.4139 as=10.4139 pd=77.04 ps=77.04
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=79.02 l=0.5 nf=18 ad=22.9158 as=22.9158 pd=168.48 ps=168.48

.ends wilson
