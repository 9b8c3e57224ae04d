* Cross-coupled level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/cross_coupled.spice.j2 with netlists/sg13g2/cross_coupled.yaml
* (optimiser: trial 0 of study zapshift-sg13g2-cross_coupled-3c6c5b4986c3 (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt cross_coupled IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=0.785u l=0.13u ng=1

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sg13_hv_nmos w=6.11u l=0.45u ng=2
XMN2 Q INB VSS VSS sg13_hv_nmos w=6.11u l=0.45u ng=2
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sg13_hv_pmos w=0.3u l=0.445u ng=1
XMP2 Q QB VDDH VDDH sg13_hv_pmos w=0.3u l=0.445u ng=1
* tapered driver: 4 stages, from node Q
XMND1 d1 Q VSS VSS sg13_hv_nmos w=0.43u l=0.45u ng=1
XMPD1 d1 Q VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=1.555u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=5.93u l=0.4u ng=2
XMND3 d3 d2 VSS VSS sg13_hv_nmos w=5.63u l=0.45u ng=2
XMPD3 d3 d2 VDDH VDDH sg13_hv_pmos w=9.99u l=0.4u ng=3
XMND4 OUT d3 VSS VSS sg13_hv_nmos w=20.425u l=0.45u ng=5
XMPD4 OUT d3 VDDH VDDH sg13_hv_pmos w=60.645u l=0.4u ng=13


.ends cross_coupled
