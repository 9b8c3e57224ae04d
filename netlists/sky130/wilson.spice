* Wilson current-mirror level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sky130/wilson.yaml
* (hand-sized from the earlier seed (431.6 um^2, duty 16.9 % at fs/-40 C/x0.9 extracted). Z rose through the series MP2 diode + MP3 (X stays low at 50 MHz), current ~ (VDDH - 2|Vtp|)^2, starved at slow PMOS/cold/low VDDH; Z falls through MN2. MP2 3.64->10.92 (nf 3), MP3 1.06->2.8, MN2 5.38->6.51, MP4 2.16->0.6, MN3 L 1.5->0.5, MP5 3.61->0.42 (lower ZB threshold), MP1 L 2->0.5 (mirror 1:24: X recovers; energy, istatic), driver stage 2 Wp/Wn 8.44/2.11->3.5/3.0 (less LH bias); stages 3-4 and MN2 refolded for area. Extracted, full corners, before sign-off: duty <= 3.5 %, energy <= 28.5 pJ, 373.1 um^2). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.71 l=0.45 nf=1 ad=0.2059 as=0.2059 pd=2 ps=2
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.64 l=0.22 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.53 l=0.5 nf=1 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XMN2 Z INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.51 l=0.5 nf=3 ad=1.8879 as=1.8879 pd=14.76 ps=14.76
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.45 l=0.5 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10.92 l=0.5 nf=3 ad=3.1668 as=3.1668 pd=23.58 ps=23.58
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.59 l=0.5 nf=1 ad=0.1711 as=0.1711 pd=1.76 ps=1.76
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* tapered driver: 4 stages, from node Z
XMND1 d1 Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.51 l=0.5 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XMPD1 d1 Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.7 l=0.5 nf=3 ad=2.523 as=2.523 pd=19.14 ps=19.14
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=11.82 l=0.5 nf=3 ad=3.4278 as=3.4278 pd=25.38 ps=25.38
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35.88 l=0.5 nf=12 ad=10.4052 as=10.4052 pd=78.72 ps=78.72
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=78.88 l=0.5 nf=16 ad=22.8752 as=22.8752 pd=167.04 ps=167.04

.ends wilson
