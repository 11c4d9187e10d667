* txmix transconductor, bleed array and PMOS Gilbert quad
.subckt txmix_core VDD VSS BBP BBN LOP LON OUTP OUTN WELL SP SN SCM REP ICORE ICAS VBBCM

* I1 reference, wide-swing cascode diode
* 20 uA at the density of one I1 unit (64/240 of its width)
xiref1 iref1 ICORE VDD VDD sg13_lv_pmos w=64u l=2u ng=4
xiref2 ICORE ICAS iref1 VDD sg13_lv_pmos w=64u l=0.5u ng=4
* cascode gate: 10 uA in a weak diode sits one V_SG plus about 0.2 V below VDD
xcasd ICAS ICAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* I1, 16 units a side of 75 uA
* L = 2 um and 16 instances for current matching, 240 um wide so V_DSsat stays near 0.2 V
xi1p1 dp1 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p2 dp2 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p3 dp3 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p4 dp4 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p5 dp5 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p6 dp6 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p7 dp7 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p8 dp8 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p9 dp9 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p10 dp10 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p11 dp11 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p12 dp12 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p13 dp13 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p14 dp14 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p15 dp15 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1p16 dp16 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
* cascodes, one per unit
* half the unit's width at L = 0.5 um: their drains and overlaps are most of the
* source-node capacitance, and the narrower cascode costs only I1's own V_SD
xc1p1 SP ICAS dp1 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p2 SP ICAS dp2 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p3 SP ICAS dp3 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p4 SP ICAS dp4 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p5 SP ICAS dp5 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p6 SP ICAS dp6 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p7 SP ICAS dp7 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p8 SP ICAS dp8 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p9 SP ICAS dp9 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p10 SP ICAS dp10 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p11 SP ICAS dp11 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p12 SP ICAS dp12 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p13 SP ICAS dp13 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p14 SP ICAS dp14 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p15 SP ICAS dp15 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1p16 SP ICAS dp16 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xi1n1 dn1 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n2 dn2 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n3 dn3 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n4 dn4 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n5 dn5 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n6 dn6 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n7 dn7 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n8 dn8 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n9 dn9 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n10 dn10 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n11 dn11 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n12 dn12 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n13 dn13 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n14 dn14 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n15 dn15 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
xi1n16 dn16 ICORE VDD VDD sg13_lv_pmos w=240u l=2u ng=12
* cascodes, one per unit
xc1n1 SN ICAS dn1 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n2 SN ICAS dn2 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n3 SN ICAS dn3 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n4 SN ICAS dn4 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n5 SN ICAS dn5 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n6 SN ICAS dn6 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n7 SN ICAS dn7 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n8 SN ICAS dn8 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n9 SN ICAS dn9 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n10 SN ICAS dn10 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n11 SN ICAS dn11 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n12 SN ICAS dn12 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n13 SN ICAS dn13 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n14 SN ICAS dn14 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n15 SN ICAS dn15 VDD sg13_lv_pmos w=120u l=0.5u ng=6
xc1n16 SN ICAS dn16 VDD sg13_lv_pmos w=120u l=0.5u ng=6

* input pair M1/M2, 8 units a side
* 2400 um by 0.5 um a side near weak inversion: gm about 16 mS at 1 mA, 1200 um2 in 8 instances
xmp1 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp2 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp3 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp4 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp5 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp6 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp7 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmp8 dp BBP SP VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn1 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn2 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn3 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn4 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn5 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn6 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn7 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20
xmn8 dn BBN SN VDD sg13_lv_pmos w=300u l=0.5u ng=20

* baseband bias, 200 kohm to VBBCM
* over 1000 times the 50 ohm source, so the bias taps no signal at 5 MHz
xrbp BBP VBBCM VSS rhigh w=0.5u l=72u
xrbn BBN VBBCM VSS rhigh w=0.5u l=72u

* fixed-bias triode pair, midpoint SCM
* gates at VSS; about 370 kohm each, so the link adds under 3 uS to G_floor
xtp SP VSS SCM VDD sg13_lv_pmos w=0.15u l=2.5u ng=1
xtn SN VSS SCM VDD sg13_lv_pmos w=0.15u l=2.5u ng=1

* bleed pair M7/M8, 6 units a side in the WELL n-well, gates off at VDD
* Few units keep the junctions dense: at 85 C the kit's junction runs at an ideality
* of 1.5 and more below about 0.1 uA a unit, which flattens the bottom of the span.
* The rail gives WELL the extra V_EB that the density costs at -40 C.
xbp1 SP WELL VDD bleed_unit
xbp2 SP WELL VDD bleed_unit
xbp3 SP WELL VDD bleed_unit
xbp4 SP WELL VDD bleed_unit
xbp5 SP WELL VDD bleed_unit
xbp6 SP WELL VDD bleed_unit
xbn1 SN WELL VDD bleed_unit
xbn2 SN WELL VDD bleed_unit
xbn3 SN WELL VDD bleed_unit
xbn4 SN WELL VDD bleed_unit
xbn5 SN WELL VDD bleed_unit
xbn6 SN WELL VDD bleed_unit
* replica, 2 units in the same array (main to replica 3 to 1)
xbr1 REP WELL VDD bleed_unit
xbr2 REP WELL VDD bleed_unit

* PMOS Gilbert quad, 12 units of 12 um a device
* Each pair sits in its own n-well tied to its common source, which takes the body
* effect off its V_SG and leaves the input pair its V_SD at 85 C and 1.08 V.
* 144 um a device: low overdrive for sharp switching from the 0.63 V LO; threshold offsets only move the duty cycle
* The kit draws L once an instance (2 nm whatever the width), and a length error leaks
* LO through the gate capacitance. Each unit is its own instance in the layout's
* common-centroid array, so the error averages by the root of 12.
xq1u1 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u2 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u3 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u4 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u5 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u6 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u7 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u8 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u9 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u10 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u11 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq1u12 OUTP LOP dp dp sg13_lv_pmos w=12u l=0.2u ng=2

xq2u1 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u2 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u3 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u4 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u5 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u6 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u7 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u8 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u9 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u10 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u11 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2
xq2u12 OUTN LON dp dp sg13_lv_pmos w=12u l=0.2u ng=2

xq3u1 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u2 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u3 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u4 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u5 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u6 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u7 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u8 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u9 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u10 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u11 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq3u12 OUTP LON dn dn sg13_lv_pmos w=12u l=0.2u ng=2

xq4u1 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u2 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u3 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u4 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u5 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u6 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u7 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u8 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u9 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u10 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u11 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2
xq4u12 OUTN LOP dn dn sg13_lv_pmos w=12u l=0.2u ng=2

* LO bias to VSS, 2 kohm
* 80 times the 25 ohm source of each LO side, so it loads the LO by 0.1 dB
xrlp LOP VSS VSS rppd w=1u l=5.5u
xrln LON VSS VSS rppd w=1u l=5.5u

* estimated wire and well loads
* WELL's n-well junction sits with the substrate return at the top level.
cwsp SP VSS 20f
cwsn SN VSS 20f
cwrep REP VSS 10f
cwop OUTP VSS 30f
cwon OUTN VSS 30f
cwlp LOP VSS 30f
cwln LON VSS 30f
* the quad's n-wells to the substrate, about 400 um2 each
cwqp dp VSS 40f
cwqn dn VSS 40f
.ends txmix_core
