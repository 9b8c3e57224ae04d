* Wilson current-mirror, with enable level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/wilson_en.spice.j2 with netlists/sky130/wilson_en.yaml
* (hand re-size at the CI corners (issue 14): minimum-size enable gate (istatic 14.1 -> 7.1 nA at ff/27 C/high), the 3-stage driver of cross_coupled_en with a PMOS-heavy first stage (1.0/6.0 um) and MP3 1.0 um for duty (6.0 -> 2.5 % at ss/125 C). en_hold is NOT held: with EN low and VDDH up first both pull-downs are off and the Wilson mirror powers up with Z high (OUT at VDDH) at every CI corner; no sizing tried (mirror ratio, MP3 length, Z load) keeps Z low without breaking toggling). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at VSS.
.subckt wilson_en IN EN OUT VDDL VDDH VSS
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
XMNA1 A IN NA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2 NA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA1 A IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA2 A EN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI AB A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* AB pulls the mirror input X; A pulls the output node Z
XMN1 X AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 Z A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 Z X Y VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the AB = 1 state
XMN3 ZB Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP5 ZB Z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP4 Y ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tapered driver: 3 stages, from node ZB
XMND1 d1 ZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 d1 ZB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMND3 OUT d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35.2 l=0.5 nf=8 ad=10.208 as=10.208 pd=75.04 ps=75.04
XMPD3 OUT d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=89.6 l=0.5 nf=16 ad=25.984 as=25.984 pd=188.48 ps=188.48

.ends wilson_en
