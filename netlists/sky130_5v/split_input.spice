* Contention-reduced split-input level shifter + tapered driver, SkyWater SKY130 (130 nm, open PDK, sky130A), 5 V high side
* Rendered from templates/blocks/split_input.spice.j2 with netlists/sky130_5v/split_input.yaml
* (5 V re-sizing of the first cut against vstress (sized by hand from swept ngspice runs, Dec 2026; HV devices and driver kept: ratio 10.0 against MP1+MP3 in series). MNI 0.84/0.15 -> 0.42/0.15 um: INB falls later at the IN rise, so MN2 and MP4 let go of Q when QB is already lower and MP2 conducts (tt 27 C, 5.0 V, schematic: Q undershoot 0.40 -> 0.24 V). QB's undershoot at the IN fall (0.31 V: MN1 and MP3, both gated by IN, switching off/on) is left; a larger stage 1 and dummy (2.0/5.0 um) took it to 0.23 V but put extracted duty at 5.25 % (limit 5). Extracted, full corners: vstress 97.3 % worst at VDDH 5.0 / 4.5 V, every other row held; still 106 % at VDDH 5.5 V, where no sizing holds it (Miller overshoot of every HV gate node and of INB against an allowed voltage equal to the rail)). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt split_input IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
