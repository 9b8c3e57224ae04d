* Contention-reduced split-input level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/split_input.spice.j2 with netlists/sky130/split_input.yaml
* (optimiser: trial 0 of study zapshift-sky130-split_input-da463762f0ef (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt split_input IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.12 l=0.5 nf=2 ad=2.6448 as=2.6448 pd=19.4 ps=19.4
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.12 l=0.5 nf=2 ad=2.6448 as=2.6448 pd=19.4 ps=19.4
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at IN = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
XMP1 A1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.06 l=0.5 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
XMP3 QB IN A1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.81 l=0.5 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
XMP2 A2 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.06 l=0.5 nf=1 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
XMP4 Q INB A2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.81 l=0.5 nf=1 ad=0.2349 as=0.2349 pd=2.2 ps=2.2
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=0.5 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMPD1 d1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.81 l=0.5 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2.85 l=0.5 nf=1 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.68 l=0.5 nf=2 ad=2.8072 as=2.8072 pd=20.52 ps=20.52
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10.26 l=0.5 nf=3 ad=2.9754 as=2.9754 pd=22.26 ps=22.26
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=33.32 l=0.5 nf=7 ad=9.6628 as=9.6628 pd=70.7 ps=70.7
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=75.75 l=0.5 nf=15 ad=21.9675 as=21.9675 pd=160.2 ps=160.2

* dummy load balancing node QB against the driver's first stage
XMNX VSS QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=0.5 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMPX VDDH QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends split_input
