* Wilson current-mirror level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/wilson.spice.j2 with netlists/sg13g2/wilson.yaml
* (optimiser: trial 61 of study zapshift-sg13g2-wilson-c04c7a82be27 (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt wilson IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sg13_lv_nmos w=1.295u l=0.26u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=0.455u l=0.26u ng=1

* IN pulls the mirror input X; INB pulls the output node Z
XMN1 X IN VSS VSS sg13_hv_nmos w=3.63u l=0.45u ng=2
XMN2 Z INB VSS VSS sg13_hv_nmos w=9.06u l=0.45u ng=3
* PMOS Wilson mirror: MP1 input (gate Y), MP2 diode, MP3 output (gate X, source Y)
XMP1 X Y VDDH VDDH sg13_hv_pmos w=0.3u l=0.67u ng=1
XMP2 Y Y VDDH VDDH sg13_hv_pmos w=6.65u l=0.4u ng=2
XMP3 Z X Y VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1
* feedback: once Z is high, ZB low turns MP4 on, lifting Y to VDDH: MP1 and MP2 cut off, so no
* static current flows through MN1 in the IN = 1 state
XMN3 ZB Z VSS VSS sg13_hv_nmos w=0.425u l=0.45u ng=1
XMP5 ZB Z VDDH VDDH sg13_hv_pmos w=0.96u l=0.6u ng=1
XMP4 Y ZB VDDH VDDH sg13_hv_pmos w=1.535u l=0.4u ng=1
* tapered driver: 4 stages, from node Z
XMND1 d1 Z VSS VSS sg13_hv_nmos w=0.445u l=0.45u ng=1
XMPD1 d1 Z VDDH VDDH sg13_hv_pmos w=0.57u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=1.69u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=3.59u l=0.4u ng=2
XMND3 d3 d2 VSS VSS sg13_hv_nmos w=5.55u l=0.45u ng=2
XMPD3 d3 d2 VDDH VDDH sg13_hv_pmos w=4.1u l=0.4u ng=2
XMND4 OUT d3 VSS VSS sg13_hv_nmos w=26.56u l=0.45u ng=8
XMPD4 OUT d3 VDDH VDDH sg13_hv_pmos w=54.88u l=0.4u ng=16

.ends wilson
