* Wilson current-mirror level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A), 5 V high side
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sky130_5v/wilson.yaml
* (first cut at VDDH 5.0 V: the sky130 first cut unchanged (the mirror limits the fight; every row but vstress holds at the CI corners with 40-run Monte Carlo at 5 V)). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 Z INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tapered driver: 3 stages, from node ZB
XMND1 d1 ZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 d1 ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.54 l=0.5 nf=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=0.5 nf=2 ad=1.508 as=1.508 pd=11.56 ps=11.56
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=13.23 l=0.5 nf=3 ad=3.8367 as=3.8367 pd=28.2 ps=28.2
XMND3 OUT d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=27.12 l=0.5 nf=6 ad=7.8648 as=7.8648 pd=57.72 ps=57.72
XMPD3 OUT d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=68.88 l=0.5 nf=14 ad=19.9752 as=19.9752 pd=145.88 ps=145.88

.ends wilson
