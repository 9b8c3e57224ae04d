* Contention-reduced split-input, with enable level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/split_input_en.spice.j2 with netlists/sg13g2/split_input_en.yaml
* (hand re-size at the CI corners (issue 14): the first cut failed trf (1.14 ns at ss/125 C) and en_hold (24.8 % of VDDH, VDDH first at sf/-40 C). Now: minimum-size enable gate; MP2 0.6/0.8 against MP1 0.6/0.4 and no dummy on Q, so the latch powers up with QB high (OUT low); the 3-stage driver of cross_coupled_en (last stage 22/65 um)). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at VSS.
.subckt split_input_en IN EN OUT VDDL VDDH VSS
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
XMNA1 A IN NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA2 NA EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA1 A IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA2 A EN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNI AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI AB A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1

* HV pull-downs: AB pulls QB, A pulls Q (Q follows AB)
XMN1 QB AB VSS VSS sg13_hv_nmos w=4.23u l=0.45u ng=1
XMN2 Q A VSS VSS sg13_hv_nmos w=4.23u l=0.45u ng=1
* cross-coupled HV pull-ups, each in series with a PMOS gated by the same input as the
* pull-down it fights: at AB = VDDL its source-gate drive drops to VDDH - VDDL (weakened)
XMP1 A1 Q VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
XMP3 QB AB A1 VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
XMP2 A2 QB VDDH VDDH sg13_hv_pmos w=0.6u l=0.8u ng=1
XMP4 Q A A2 VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPD1 d1 QB VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=3
XMND3 OUT d2 VSS VSS sg13_hv_nmos w=22u l=0.45u ng=5
XMPD3 OUT d2 VDDH VDDH sg13_hv_pmos w=65u l=0.4u ng=13


.ends split_input_en
