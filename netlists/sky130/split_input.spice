* Contention-reduced split-input level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A)
* Rendered from templates/blocks/split_input.spice.j2 with netlists/sky130/split_input.yaml
* (optimiser: trial 58 of study zapshift-sky130-split_input-4b49ae6b4c2a (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt split_input IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 nf=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.88 l=0.22 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.8 l=0.5 nf=3 ad=2.262 as=2.262 pd=17.34 ps=17.34
XMN2 Q INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.8 l=0.5 nf=3 ad=2.262 as=2.262 pd=17.34 ps=17.34
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at IN = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
XMP1 A1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.73 l=0.5 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04
XMP3 QB IN A1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP2 A2 QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.73 l=0.5 nf=1 ad=0.5017 as=0.5017 pd=4.04 ps=4.04
XMP4 Q INB A2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=0.5 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMPD1 d1 Q VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMND2 d2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.35 l=0.5 nf=1 ad=0.9715 as=0.9715 pd=7.28 ps=7.28
XMPD2 d2 d1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3.7 l=0.5 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98
XMND3 d3 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.81 l=0.5 nf=3 ad=2.8449 as=2.8449 pd=21.36 ps=21.36
XMPD3 d3 d2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.92 l=0.5 nf=2 ad=2.8768 as=2.8768 pd=21 ps=21
XMND4 OUT d3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=34.7 l=0.5 nf=10 ad=10.063 as=10.063 pd=75.2 ps=75.2
XMPD4 OUT d3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=74.62 l=0.5 nf=14 ad=21.6398 as=21.6398 pd=157.36 ps=157.36

* dummy load balancing node QB against the driver's first stage
XMNX VSS QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.82 l=0.5 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMPX VDDH QB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

.ends split_input
