* Contention-reduced split-input level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A), 5 V high side
* Rendered from templates/blocks/split_input.spice.j2 with netlists/sky130_5v/split_input.yaml
* (first cut at VDDH 5.0 V: the sky130 first cut with MN1/MN2 1.49 -> 4.2 um: at 5 V the LV-driven series PMOS MP3/MP4 (gate at most VDDL) no longer turn off, so the split input no longer reduces contention; ratio against MP1+MP3 in series 3.5 -> 10.0 (5 V hand minimum 9.56; at 3.5 one of 40 Monte Carlo samples did not toggle at sf -40 C, 0.8 x VDDL)). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt split_input IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at IN = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
XMP1 A1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 QB IN A1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 A2 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 Q INB A2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD1 d1 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.54 l=0.5 nf=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=0.5 nf=2 ad=1.508 as=1.508 pd=11.56 ps=11.56
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=13.23 l=0.5 nf=3 ad=3.8367 as=3.8367 pd=28.2 ps=28.2
XMND3 OUT d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=27.12 l=0.5 nf=6 ad=7.8648 as=7.8648 pd=57.72 ps=57.72
XMPD3 OUT d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=68.88 l=0.5 nf=14 ad=19.9752 as=19.9752 pd=145.88 ps=145.88

* dummy load balancing node Q against the driver's first stage
XMNX VSS Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX VDDH Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.54 l=0.5 nf=1 ad=0.7366 as=0.7366 pd=5.66 ps=5.66

.ends split_input
