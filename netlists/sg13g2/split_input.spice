* Contention-reduced split-input level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/split_input.spice.j2 with netlists/sg13g2/split_input.yaml
* (optimiser: trial 62 of study zapshift-sg13g2-split_input-e183a8886c49 (64 trials), signed off at the full corner set with 40-run Monte Carlo after extraction, DRC and LVS clean). Pins: IN OUT VDDL VDDH VSS. Every device is a kit transistor.

.subckt split_input IN OUT VDDL VDDH VSS
* LV input inverter: INB = not IN, on VDDL
XMNI INB IN VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1
XMPI INB IN VDDL VDDL sg13_lv_pmos w=0.655u l=0.13u ng=1

* HV pull-downs: IN pulls QB, INB pulls Q (Q follows IN)
XMN1 QB IN VSS VSS sg13_hv_nmos w=4.56u l=0.45u ng=2
XMN2 Q INB VSS VSS sg13_hv_nmos w=4.56u l=0.45u ng=2
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at IN = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
XMP1 A1 Q VDDH VDDH sg13_hv_pmos w=0.3u l=0.415u ng=1
XMP3 QB IN A1 VDDH sg13_hv_pmos w=0.655u l=0.8u ng=1
XMP2 A2 QB VDDH VDDH sg13_hv_pmos w=0.3u l=0.415u ng=1
XMP4 Q INB A2 VDDH sg13_hv_pmos w=0.655u l=0.8u ng=1
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sg13_hv_nmos w=1.005u l=0.45u ng=1
XMPD1 d1 QB VDDH VDDH sg13_hv_pmos w=0.415u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=4.875u l=0.45u ng=3
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=10.22u l=0.4u ng=4
XMND3 OUT d2 VSS VSS sg13_hv_nmos w=22.4u l=0.45u ng=10
XMPD3 OUT d2 VDDH VDDH sg13_hv_pmos w=62u l=0.4u ng=20


.ends split_input
