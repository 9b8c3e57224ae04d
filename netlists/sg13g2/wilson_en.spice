* Wilson current-mirror, with enable level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/wilson_en.spice.j2 with netlists/sg13g2/wilson_en.yaml
* (hand re-size at the CI corners (issue 14): minimum-size enable gate; the 3-stage driver of cross_coupled_en with a PMOS-heavy first stage (0.6/2.4 um) and MP3 0.8 um for duty (8.1 -> 3.4 % at ss/125 C) and trf (1.14 -> 0.83 ns). en_hold is NOT held: with EN low and VDDH up first both pull-downs are off and the Wilson mirror powers up with Z high (OUT at VDDH) at every CI corner, which sizing does not change). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at VSS.
.subckt wilson_en IN EN OUT VDDL VDDH VSS
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
XMNA1 A IN NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA2 NA EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA1 A IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA2 A EN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNI AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI AB A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* AB pulls the mirror input X; A pulls the output node Z
XMN1 X AB VSS VSS sg13_hv_nmos w=4.23u l=0.45u ng=1
XMN2 Z A VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
XMP2 Y Y VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
XMP3 Z X Y VDDH sg13_hv_pmos w=0.8u l=0.4u ng=1
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the AB = 1 state
XMN3 ZB Z VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP5 ZB Z VDDH VDDH sg13_hv_pmos w=1.2u l=0.4u ng=1
XMP4 Y ZB VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
* tapered driver: 3 stages, from node ZB
XMND1 d1 ZB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPD1 d1 ZB VDDH VDDH sg13_hv_pmos w=2.4u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=3
XMND3 OUT d2 VSS VSS sg13_hv_nmos w=22u l=0.45u ng=5
XMPD3 OUT d2 VDDH VDDH sg13_hv_pmos w=65u l=0.4u ng=13

.ends wilson_en
