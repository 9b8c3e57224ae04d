* Contention-reduced split-input, with enable level shifter + tapered driver, IHP SG13G2 (130 nm BiCMOS, open PDK)
* Rendered from templates/blocks/split_input_en.spice.j2 with netlists/sg13g2/split_input_en.yaml
* (hand re-size at the CI corners (issue 14). First cut: trf 1.14 ns at ss/125 C, en_hold 24.8 % (VDDH first, sf/-40 C). Second cut (MP2 0.6/0.8 vs MP1 0.6/0.4, no dummy, driver 0.6/1.5 - 4.5/12 - 22/65 um, QB tap) held en_hold on the schematic (0.9 %) but not after extraction: 14.4 % of VDDH at fs/-40 C/x0.9, VDDH first. Cause, measured on the extracted block (100 ns VDDH ramp, VDDL 0): A1, the node between MP1 and MP3, carries 2.35 fF of wiring to nets that stay low, so it lags VDDH (0.39 V against 0.79 V on the schematic at VDDH 0.9 V) and the QB pull-up turns on at VDDH 1.15 V instead of 0.9 V (2.7 nA against 155 nA at VDDH 1.0 V); meanwhile QB sits at 0.45 x VDDH, below the first stage's trip point, and the fast-NMOS driver turns the 65 um output PMOS on (OUT 0.45 V; removing A1's wiring caps alone gives 5.3 %). Now: first driver stage skewed to n 2.0 / p 0.6 um (trips low: d1 falls while QB is still near 0.4 x VDDH), MP2 0.6/0.6 and MP4 0.3/0.4 (the Q pull-up kept weak by its series device, without more gate area on QB). Hand decks, VDDH first, 15 process/temperature corners x 4 supplies x 100 ns/10 us ramps: at most 2.4 % extracted (fs/-40 C/x0.9, 100 ns) and 1.1 % on the schematic; 3.1-3.7 % with every extracted C scaled x1.5-x2, 3.1-5.7 % with 2 fF more Q-QB or QB, 0.9 fF Q-d1 or 1 fF A1. Tried: MP2 0.6/0.5 with MP4 0.6 (1.3 % extracted at the CI corners) powers up with Q high on the schematic at ss/125 C, 10 us ramp (OUT 66 % of VDDH until the first stage trips): too little asymmetry. The layout matters: MP2 at L 0.4 or 0.55 routes Q beside QB (1.6-2.3 fF) and gives 25-29 %; a dummy copy of the skewed stage on Q gives 44 %). Pins: IN EN OUT VDDL VDDH VSS. Every device is a kit transistor.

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
XMP2 A2 QB VDDH VDDH sg13_hv_pmos w=0.6u l=0.6u ng=1
XMP4 Q A A2 VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
* tapered driver: 3 stages, from node QB
XMND1 d1 QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPD1 d1 QB VDDH VDDH sg13_hv_pmos w=0.6u l=0.4u ng=1
XMND2 d2 d1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1
XMPD2 d2 d1 VDDH VDDH sg13_hv_pmos w=12u l=0.4u ng=3
XMND3 OUT d2 VSS VSS sg13_hv_nmos w=22u l=0.45u ng=5
XMPD3 OUT d2 VDDH VDDH sg13_hv_pmos w=65u l=0.4u ng=13


.ends split_input_en
