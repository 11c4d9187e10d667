* txmix gain control: PTAT V-to-I, level shift and WELL buffer
.subckt txmix_ctrl VDD VSS VCTRL VMID SCM REP WELL ICTRL IPTC IPTV VNEG

* open pin gives minimum gain
xrpd VCTRL VSS VSS rhigh w=0.5u l=385u

* PTAT mirror, 8 uA in
xpd IPTC IPTC VDD VDD sg13_lv_pmos w=16u l=2u ng=2

* V-to-I tails, 5.5 uA each, from their own PTAT input
* With VCTRL at 0.6 V the pair's sources sit only about 0.1 V below a 1.08 V supply,
* so the tails run in weak inversion at L = 4 um, where they stay saturated there.
xptd IPTV IPTV VDD VDD sg13_lv_pmos w=352u l=4u ng=32
xpta ta IPTV VDD VDD sg13_lv_pmos w=176u l=4u ng=16
xptb tb IPTV VDD VDD sg13_lv_pmos w=176u l=4u ng=16
* one tail into the shift node, and the replica's feed, on the tails' own mirror
* so that the shift has no offset at V_mid at any corner (on the constant-gm mirror
* the shift node's source put 8 to 60 mV of offset between tt, ss_cold and ff_hot).
xpty Y IPTV VDD VDD sg13_lv_pmos w=176u l=4u ng=16
* The replica keeps what the V-to-I copies leave, 4.76 uA whatever the control, so
* the junctions at V_mid carry three times that. Against 2.75 uA it lifts the span by
* ln(4.76 / 2.75) = 0.55 V_T onto the straight part of the gain curve (gmsweep runs
* in the design note on the gain line). An offset of the shift node's source did the
* same at 27 C, but its 0.55 V_T follows rsil and fell to 0.44 V_T at -40 C; a
* current ratio holds in V_T at every temperature.
xptr REP IPTV VDD VDD sg13_lv_pmos w=328u l=4u ng=30

* degenerated V-to-I
* R_in, about 190 kohm, against 2/gm of about 12 kohm: the 0.2 V half-span takes
* 18 % of a tail, so the shift stays linear within 0.3 % to the span's ends.
* A third of R_in is rhigh (-2300 ppm/K) against rppd's +170 ppm/K, so that
* R_ls / R_in follows T with rsil's 3100 ppm/K in R_ls; rppd alone fell 11 % short
* of it from -40 to 85 C. A larger share overshoots at the bcs corner.
* Each input device sits in its own n-well on its source, which lowers V_SG and leaves
* the tails their room at 0.6 V, 1.08 V, -40 C.
xva na VCTRL ta ta sg13_lv_pmos w=320u l=1u ng=32
xvb nb VMID tb tb sg13_lv_pmos w=320u l=1u ng=32
xrin ta tbr VSS rppd w=1u l=492u
xrinh tbr tb VSS rhigh w=0.5u l=21.2u
* NMOS mirrors in weak inversion at L = 4 um, each copy cascoded so that its drain
* sits at its diode's V_GS. The kit's NMOS loses about 10 % of current per 0.2 V of
* drain in weak inversion, and copies held 0.07 to 0.2 V off their diodes bent and
* offset the shift. Their low V_GS leaves xva 0.25 V of V_SD at the span's bottom.
xna na na VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xnb nb nb VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xnay ya na VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xnbr rb nb VSS VSS sg13_lv_nmos w=40u l=4u ng=4
xkay Y ncas ya VSS sg13_lv_nmos w=4u l=1u ng=1
xkbr REP ncas rb VSS sg13_lv_nmos w=4u l=1u ng=1

* level shift Y - REP = S (VCTRL - VMID) T/T0, S about 0.35
* rsil, about 70 kohm
xrls Y REP VSS rsil w=0.5u l=5005u
* about 2 pF across it, some ten times the drain capacitance of xpty and xkay on Y, so
* that Y follows REP above the loop's crossover. Without it the buffer's phase margin
* at VCTRL 0.6 V, ff_hot, was 24 degrees, with 1 pF 47 degrees, with 2 pF 59 degrees.
xcls Y REP cap_cmim w=37u l=37u

* bias for the amplifier, 10 uA in
xcd ICTRL ICTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xcn nbias ICTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xnd nbias nbias VSS VSS sg13_lv_nmos w=10u l=1u ng=2
* cascode gate, one V_GS of a copy's cascode above one of its mirror diode
* The stack copies the two devices at their current density, so the copies' drains
* sit at the diodes' V_GS at every corner.
xcn2 ncas ICTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xnc1 ncas ncas ncm VSS sg13_lv_nmos w=7.3u l=1u ng=1
xnc2 ncm ncm VSS VSS sg13_lv_nmos w=72.7u l=4u ng=8

* input followers
* Y and SCM sit near 0.9 V, too high for a pair with its load under a 1.08 V supply,
* so both are moved down one V_GS by matched NMOS followers first.
xfy fy Y VDD VSS sg13_lv_nmos w=10u l=1u ng=2
xfs fs SCM VDD VSS sg13_lv_nmos w=10u l=1u ng=2
xfyb fy nbias VSS VSS sg13_lv_nmos w=5u l=1u ng=1
xfsb fs nbias VSS VSS sg13_lv_nmos w=5u l=1u ng=1

* first stage, PMOS pair with cascoded NMOS mirror
* The kit's NMOS has an Early voltage near 2 V in weak inversion, so the mirror
* is cascoded for gain: at full bleed WELL is a few hundred ohms and this stage
* carries the loop.
xat tail ICTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xa1 o1x fy tail VDD sg13_lv_pmos w=40u l=2u ng=4
xa2 o1 fs tail VDD sg13_lv_pmos w=40u l=2u ng=4
* one follower V_GS on the diode side too, so both pair drains sit near 0.6 V
xdx o1x o1x o1d VSS sg13_lv_nmos w=5u l=0.5u ng=1
xal1 o1d o1d VSS VSS sg13_lv_nmos w=8u l=2u ng=1
xal2 m1 o1d VSS VSS sg13_lv_nmos w=8u l=2u ng=1
xac2 o1 ncas2 m1 VSS sg13_lv_nmos w=8u l=1u ng=1
* cascode gate from a stack of the same devices at the same 5 uA, so m1 sits at o1d
xsbf ncas2 ICTRL VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xsb1 ncas2 ncas2 nsb VSS sg13_lv_nmos w=8u l=1u ng=1
xsb2 nsb nsb VSS VSS sg13_lv_nmos w=8u l=2u ng=1

* follower to the output gate, one V_GS down
* Its 40 uA sink is mirrored from a 10 uA diode on VNEG, so it carries the same current
* whatever the rail's level and pulls the output gate down to the rail at the bottom
* of the span; with 10 uA the loop error there was 4.3 mV at tt.
* The follower is narrow so that its V_GS keeps o1 above 0.3 V at the bottom of the span.
* At 10 um it let o1 fall to 0.17 V at the bottom at ff_hot, where the cascode xac2
* leaves saturation and the first stage's gain drops from about 200 to 14.
xfo VDD o1 g2 VSS sg13_lv_nmos w=3u l=0.5u ng=1 ; at 40 uA, V_GS 0.1 to 0.13 V above that of a 10 um device
xcn3 nbneg ICTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xndneg nbneg nbneg VNEG VNEG sg13_lv_nmos w=10u l=1u ng=2
xfob g2 nbneg VNEG VNEG sg13_lv_nmos w=40u l=1u ng=8

* output stage on WELL
* The NMOS sinks the bleed base current into the rail, about 0.2 mA at ss_cold,
* full bleed and beta 2, so WELL can sit below VSS; it stays saturated with WELL
* 0.05 V above VNEG. The PMOS stands 60 uA (six times ICTRL), enough to hold WELL up
* against the NMOS's leakage at the bottom of the span at ff_hot, and little against
* the rail's 420 uA feed.
* The devices on VNEG sit in an isolated p-well on VNEG. With their body on VSS the
* source junction's forward bias lowered xon's threshold, and at ff_hot it leaked more
* than the pull-up at the bottom of the span, so WELL could not rise there.
xon WELL g2 VNEG VNEG sg13_lv_nmos w=150u l=1u ng=10
xrailwell VNEG VDD VSS isolbox w=40u l=20u
xop WELL ICTRL VDD VDD sg13_lv_pmos w=24u l=2u ng=2

* Miller compensation with nulling resistor
* 1 pF puts the crossing near 1 to 10 MHz over the span; 5 kohm moves the zero past it
xcc ccm WELL cap_cmim w=26u l=26u
xrz o1 ccm VSS rppd w=1u l=20u

* estimated wire loads
cwy Y VSS 10f
cwo1 o1 VSS 10f
.ends txmix_ctrl
