* Cross-coupled, with enable level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/cross_coupled_en.spice.j2 with netlists/sg13g2/cross_coupled_en.yaml
* (hand re-size at the CI corners (issue 14): the first cut failed trf (1.14 ns at ss/125 C) and en_hold (48 % of VDDH: OUT glitched while VDDH ramped first). Now: the signed-off cross_coupled shifter behind a minimum-size enable gate; latch pull-ups sized apart (MP1 0.45/0.445 strong, MP2 0.3/0.8 weak) and no dummy on Q, so with EN low and VDDH first the latch powers up with QB high; a 3-stage driver tapping QB, last stage 22/65 um for trf at ss/125 C). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

* EN low: AB = IN AND EN is held low, the shifter rests in its IN = 0 state and OUT stays at VSS.
.subckt cross_coupled_en IN EN OUT VDDL VDDH VSS
* LV enable gate on VDDL: A = NAND(IN, EN), AB = not A = IN AND EN
XMNA1 A IN NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA2 NA EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA1 A IN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA2 A EN VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNI AB A VSS VSS sg13_lv_nmos w=0.39u l=0.13u ng=1
XMPI AB A VDDL VDDL sg13_lv_pmos w=0.785u l=0.13u ng=1

* HV pull-downs: AB pulls QB, A pulls Q (Q follows AB)
XMN1 QB AB VSS VSS sg13_hv_nmos w=6.11u l=0.45u ng=2
XMN2 Q A VSS VSS sg13_hv_nmos w=6.11u l=0.45u ng=2
* cross-coupled HV pull-ups
XMP1 QB Q VDDH VDDH sg13_hv_pmos w=0.45u l=0.445u ng=1
XMP2 Q QB VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u ng=1
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPD1 d1 QB VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=3
XMND3 OUT d2 VSS VSS sg13_hv_nmos w=22u l=0.45u ng=5
XMPD3 OUT d2 VDDH VDDH sg13_hv_pmos w=65u l=0.4u ng=13


.ends cross_coupled_en
