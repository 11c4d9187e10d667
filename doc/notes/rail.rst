Negative rail VNEG for the well buffer
======================================

The rail makes VNEG, about -0.2 V, for the source of the well buffer's output NMOS. Its
DC load is that stage, whose current flows into VNEG, from 20 uA up to about 400 uA at
full bleed. The cell is ``txmix_rail`` and its testbench is the bench ``rail``.

Ports
-----

====== ========================================================================
Port   Use
====== ========================================================================
VDD    supply
VSS    ground
VNEG   the rail, -VMID / 2
VMID   V_mid from the bias cell, about 0.4 V; loaded by 0.1 uA
IREF   10 uA constant-gm, sunk by the bias cell from the rail's own PMOS diode at VDD
IPTAT  16.5 uA PTAT at 27 C, sunk by the bias cell from a second PMOS diode at VDD
====== ========================================================================

Design
------

A current-starved three-stage ring runs at 14 to 20 MHz from copies of IREF (period
60 ns at tt, 71 ns at ss_cold, 56 ns at ff_hot). Each stage charges about 0.3 pF with
20 uA, so the frequency follows IREF. The last stage's capacitor (on ring3, which the
buffers tap) is smaller than the other two. When IREF comes up all three nodes start low
and rise together, and with equal stages they can ride the ring's unstable balance point,
so the start would hang on numerical noise. A small inverter, a pre-driver pair and two
drivers make the complementary clocks clk and clkb (0 to VDD).

The pump is the cross-coupled four-transistor negative pump. Two PMOS flying capacitors
have their wells and diffusions on clk and clkb and their gates as the bottom plates A and
B. They always hold about VDD from gate to well, so they stay inverted, and the well
junction loads only the driver. PMOS switches take A and B to VSS (well on VSS), and NMOS
switches take them to the pump node P inside an isolated p-well (isolbox) whose body is
P. A, B and P never leave the range from -VDD to VSS.

The drivers pull down hard and pull up softly. A falling clock drops its plate at once,
which turns the other plate's PMOS switch fully on before that plate rises. The rising
plate then stalls a little above VSS while its PMOS switch takes the charge that the
plate lost to P, and that stall is what the gate pair B to A sees beyond one clock swing.
A weak pull-up and a wide PMOS switch keep the stall low. The flying capacitors are four
times those of the first cut at about half its clock, so P droops less per phase and the
pump needs about two thirds of the timepoints.

P does not feed VNEG through a resistor. A resistor passes all of the pump's 0.2 to
0.3 V of ripple at P on to VNEG, and the filter capacitance that would take it down to
1 mV does not fit. P therefore drives an NMOS mirror referred to P (xfeeddiode and xfeed,
1 to 21, in the same isolated well), which draws a set current from VNEG whatever P
does. Its reference is 7.5 uA of constant-gm current from IREF plus 16.5 uA of PTAT
current from IPTAT, because the load follows those two (section "Feed against the
full-bleed load"). In the whole IP the feed carries 529 uA at tt, 378 uA at ss_cold and
701 uA at ff_hot. A 2 pF bootstrap holds the mirror's gate on P. The mirror's reference
comes through a PMOS cascode with its gate on VSS, so that the PMOS copies never see P
across their oxide.

A shunt NMOS from VSS into VNEG (xshunt, in its own isolated well with body on VNEG)
returns the part of the feed that the load does not take. Its gate comes from a
one-stage PMOS-input amplifier whose NMOS load sits on VNEG, so that both inputs can sit
at VSS. The pair's well is on its tail, so that sense dipping below VSS on a load step
does not add to the full supply across the input's oxide. The amplifier holds the
midpoint of an rhigh divider at VSS. R1 (two 2 Mohm units) runs from VMID to the midpoint
and R2 (one unit) from the midpoint to VNEG, so VNEG = -VMID R2/R1 = -VMID/2 from a ratio
of like resistors. The divider is compensated by C1 (0.2 pF across R1) and C2 (0.66 pF
across R2), and a 0.75 pF cap_cmim at the shunt gate is the dominant pole. The sensed
node is VNEG itself, after every filter. A 9.6 pF cap_cmim holds VNEG.

The compensation is kept small on purpose. With the loop closed, sense sits at VSS, so
any charge that start-up leaves on C2 decays only through R2, with R2 C2 = 1.3 us. The
input's gate capacitance changes while the pair is driven hard, so some such charge is
always left. C2 is twice the sum of C1 and the 0.13 pF of input and resistor ends at
sense, which keeps the divider's ratio from VNEG at 2/3 at every frequency (a 35 mV load step moves
sense by 0.67 of it, hand run at tt).

The feed and the amplifier take their bias from a copy of IREF filtered by 25 kohm of
rppd and 1 pF, because the ring's current sources kick IREF by about 7 mV.

Capacitors
----------

============================ ============== ==========
Capacitor                    Kind           Area (um2)
============================ ============== ==========
flying capacitors (2 x 8400) PMOS, inverted 16800
VNEG hold, 9.6 pF            cap_cmim       6400
bootstrap, about 2 pF        cap_cmim       1369
reservoir at P, about 2 pF   cap_cmim       1296
quiet bias, 1 pF             cap_cmim       676
divider compensation         cap_cmim       576
ring timing (144 + 2 x 210)  cap_cmim       564
shunt gate, 0.75 pF          cap_cmim       511
cap_cmim total                              11392
============================ ============== ==========

The flying capacitors are the only MOS capacitors, because they are the only ones with a
bias (VDD from gate to well) that keeps them inverted at every corner.

Feed against the full-bleed load
--------------------------------

The load on VNEG at full bleed has two parts. The buffer's fixed sinks (the pull-up xop
that xon must also sink, the follower sink xfob and its diode) are 11 times ICTRL, a
constant-gm current. The junction current that the bleed and replica units send into WELL
is the replica current, which is PTAT, times the bleed ratio that the shift sets, about
20 to 23 times IPTC at the sign-off corners and 30.5 times at ff, 85 C, 1.08 V with wcs
passives, where the rsil shift is largest. The feed follows the same two currents: its
reference is 7.5 uA of constant-gm current from IREF and 16.5 uA of PTAT current that the
bias cell sinks from the rail's diode on IPTAT (xrailptat, from the same gate as IPTC).

In the cell before this change the feed was 42 times IREF alone, and the load also grew
at 1.08 V because the V-to-I tails lost their current there. Both are described below
with the runs that showed them.

Why the load rose at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We first read the currents in the whole IP at full bleed. These are hand runs of an
exploratory copy of the ctrl deck (VCTRL at 0.6 V from the start, beta 2, 1 us supply
ramp, averages over 5.5 to 6 us), run by ngspice directly with the corner's model
sections on the schematic. They read the drain currents of xfeed, xon and xshunt from the
device model. The load is all that the feed carries besides the shunt, and the spare is
the shunt's current as a share of it.

============================== ======= ======= ======= ======= ========
Cell before the change         feed    xon     shunt   load    spare
(hand runs, schematic)         (uA)    (uA)    (uA)    (uA)    (%)
============================== ======= ======= ======= ======= ========
ss_cold                        354.8   241.6   62.6    292.3   21.4
ss, 85 C, 1.08 V               359.2   306.1   0.9     358.4   0.2
ss, 85 C, 1.32 V               392.3   226.6   111.8   280.5   39.9
tt                             442.7   237.2   144.0   298.7   48.2
ff_hot                         546.2   279.1   191.9   354.3   54.2
ff, 85 C, 1.08 V               502.8   319.7   110.4   392.4   28.1
ff, 85 C, 1.08 V, wcs passives 387.4   315.2   16.8    370.6   4.5
============================== ======= ======= ======= ======= ========

At ss, 85 C, xon sinks 306 uA at 1.08 V and 227 uA at 1.32 V, 35 % more. In that run
the shunt is empty, VNEG sits at -0.140 V and the loop has opened (6.7 mV of error), so
306 uA is what xon could sink rather than what the loop asked for. To see the demand we
held VNEG at -0.2 V with an ideal source in an operating point of the IP (exploratory
only, with 0 V meters in the drains), which closes the loop. There xon carries 343 uA at
1.08 V and 218 uA at 1.32 V (58 % more), and the junction current into WELL is 294 against
166 uA (77 % more).

=========================================== ========== ==========
Operating point, ss, 85 C, VNEG held        1.08 V     1.32 V
=========================================== ========== ==========
V_SD of xpta (V)                            0.127      0.319
xpta, xptb (uA)                             4.99, 5.59 5.88, 5.93
xpty, xpd (uA)                              5.71, 8.43 5.93, 8.75
pair's low side xna (uA)                    1.92       2.59
shift Y - REP (mV)                          119.8      106.3
replica emitter current (uA)                4.40       3.74
one bleed unit's junction current (uA)      24.4       13.7
junction current into WELL (uA)             293.8      165.9
xon (uA)                                    343.2      217.7
=========================================== ========== ==========

The chain is this. With VCTRL at 0.6 V the V-to-I's pair has its sources one V_SG above
VCTRL (0.95 V at ss, 85 C), which leaves xpta 0.127 V below a 1.08 V supply and 0.089 V at
ss_cold. The tails shared xpd's gate, and xpd's density (1 uA per square at L = 2 um)
puts their knee near 0.19 V. A mirror output at that density carries 87.8 % of its
0.42 V current at 0.127 V and 73.9 % at 0.089 V (ss, 85 C, hand run of the mirror alone).
A longer device on the same gate does no better (88.3 % for 44u/8u), because the
overdrive comes from the shared gate, and the 0.13 V leaves no room for a cascode. So
xpta lost 15 % between 1.32 and 1.08 V, against 4 % for xpty, xptr and xpd, which follow
IPTC itself.

At full control xpta's loss falls on the pair's low side (xna). The shift is xrls times
xpty less xna, so it grew by 13.5 mV, which at V_T = 31 mV multiplies each bleed unit's
current against the replica by 1.55. The replica keeps xptr plus xpty less both tails,
a difference of a few microamperes, so it grew by 18 %. Together each bleed unit carried
1.78 times its current at 1.32 V. The same loss at ss_cold (xpta at 0.089 V) raised the
load there too: with the tails replaced by ideal copies of xpd in the same operating point,
xon falls from 239 to 149 uA at ss_cold and from 343 to 180 uA at ss, 85 C, 1.08 V.

The feed meanwhile followed only IREF, a constant-gm current set by rsil, which gives
8.7 uA at ss, 85 C against 10.4 uA at tt, so the feed fell to 359 uA where the load
was largest.

V-to-I tails
~~~~~~~~~~~~

The tails now have a gate of their own. The bias cell sinks about 11 uA PTAT (xptv, from
the PTAT gate beside IPTC) from a diode xptd, and xpta and xptb copy it at an eighth of
xpd's density (176 um by 4 um each, 1 to 2 with the diode), in weak inversion. There a
device loses only about exp(-V_SD/V_T) of its current, and the 0.08 to 0.13 V it has left
is about 4 V_T. Like devices on one gate keep the tails matched to each other. By area
alone (704 um2 each against 22 um2) their mismatch should fall below that of the 11u/2u
devices even at the higher gm/I of weak inversion, but no mismatch run has checked it.

xptv's drain sits about 0.15 V above IPTC's, which gives it 6 % more than its width ratio,
so it is 8.4 um for the tails' former 5.53 and 5.57 uA at tt. The control law at tt is
unchanged: the shift is 85.0 mV at 0.6 V before and after, and -75.8 against -77.6 mV at
0.2 V. The tails lose 6.2 % from 1.32 to 1.08 V at ss, 85 C, of which 3.3 % is the drop
of their own sink (IPTC drops 3.7 %), and the shift there moves by 1.7 mV instead of
13.5 mV. At ss_cold the shift at 0.6 V is 67.6 mV against 71.6 mV before, because xpta no
longer starves. These shifts come from operating points of the IP with VNEG held (hand
runs, schematic).

Attempts on the tails, each an operating point of the IP with VNEG held at -0.2 V (hand
runs, schematic), xon at full bleed with beta 2 in uA:

================================================= ======= ======= ======= ===== ====== ======= =======
Tails                                             ss_cold ss 85 C ss 85 C tt    ff_hot ff 85 C ff 85 C
                                                          1.08 V  1.32 V               1.08 V  1.08 V
                                                                                               wcs
================================================= ======= ======= ======= ===== ====== ======= =======
cell before, 11u/2u on xpd                        239.2   343.2   217.7   228.5 265.2  305.3   305.4
ideal copies of xpd (reference only)              149.2   180.2   192.2   192.6 247.1  238.5   244.9
176u/4u on a diode fed in the ctrl cell by a copy
of xpd and an NMOS mirror with a cascode on ncas  190.1   270.8   241.8   228.4 375.9  402.0   438.6
same without the cascode                          154.3   190.3   147.3   153.8 184.3  212.6   200.0
176u/4u on IPTV, 8.8 um sink                      143.3   185.1   171.9   174.3 231.2  232.3   232.4
88u/4u on IPTV, 8.8 um sink                       154.3   203.0   177.3   180.2 236.7  241.4   241.8
176u/8u on IPTV, 8.8 um sink                      147.6   197.1   176.3   177.4 238.3  238.1   238.9
128u/4u on IPTV, 8.4 um sink                      183.1   251.8   237.9   232.9 302.0  300.7   312.2
176u/4u on IPTV, 8.4 um sink (in the cell)        178.5   243.9   234.9   229.8 299.3  296.3   307.4
================================================= ======= ======= ======= ===== ====== ======= =======

The NMOS mirror inside the ctrl cell failed on its drain voltages. Without a cascode its
output sat at the tails' diode, 0.25 to 0.5 V above its own diode, and it gave the tails
8 % too much at tt and 9 % less at 1.08 than at 1.32 V at ss, 85 C. With the cascode on
ncas its drain sat below its diode's, and the tails ran 6.5 % short at ff_hot. A sink in
the bias cell has its drain one PMOS V_SG below VDD like IPTC's, so the two track the
supply together. With an 8.8 um sink the tails carried 5.83 to 5.87 uA at tt, 5 % above
the former tails, which cut the bleed at tt by a third and would have changed the gain
law, so the sink went to 8.4 um. Of the geometries at 8.4 um, 176u/4u loses less at
1.08 V than 128u/4u (xon 243.9 against 251.8 uA at ss, 85 C, 1.08 V).

Feed
~~~~

The feed's reference is the sum of xfeedsource (3 um, 7.5 uA from the quiet copy of IREF)
and xfeedptat (6.6 um, 16.5 uA from IPTAT), 24 uA in all, mirrored 1 to 21 as before. The
split comes from the load. The fixed sinks with the rail's own amplifier are about
12 times IREF, and 25 % spare over 30.5 times IPTC at ff, 85 C, 1.08 V with wcs passives
needs about 40 times IPTC once the constant-gm part is taken out. This was the first
attempt on the feed, and it holds 25 % everywhere in the IP:

============================== ======= ======= ======= ======= ======== ======== ========
Cell after the change          feed    xon     shunt   load    spare    loop     supply
(hand runs, schematic)         (uA)    (uA)    (uA)    (uA)    (%)      error    (mA)
                                                                        (mV)
============================== ======= ======= ======= ======= ======== ======== ========
ss_cold                        377.8   182.0   145.6   232.2   62.7     -0.02    5.06
ss, 85 C, 1.08 V               473.7   252.9   169.1   304.6   55.5     -0.98    6.53
ss, 85 C, 1.32 V               525.8   245.1   226.7   299.1   75.8     -0.48    7.31
tt                             529.3   238.9   228.9   300.4   76.2     -0.35    7.30
ff_hot                         701.4   315.9   309.9   391.4   79.2     -0.61    10.08
ff, 85 C, 1.08 V               643.2   311.8   258.8   384.4   67.3     -0.95    9.13
ff, 85 C, 1.08 V, wcs passives 519.8   321.3   143.3   376.5   38.0     -0.78    7.27
============================== ======= ======= ======= ======= ======== ======== ========

The runs and their deck are those of the first table. The loop error there is SCM less
Y at 0.6 V only, and the supply current is that of the ctrl deck with the LO at rest
(7.18, 5.01 and 9.87 mA at tt, ss_cold and ff_hot in the same runs of the cell before).
VNEG sits between -0.193 and -0.201 V at every point.

The larger feed costs ripple. The pump's sawtooth at P grows with the current it
delivers, and VNEG follows the sawtooth through the feed (section "Attempts on the
ripple, first cut"), so the ripple grows about as fast as the feed. The earlier rail
bench (ideal 10 uA IREF, 263 to 287 uA of load), with IPTAT from an ideal 16.5 uA
through a copy of the bias cell's sink, gave with the present cell 4.94, 8.39 and
4.25 mV pp at the high load at tt, ss_cold and ff_hot, against 3.98, 6.04 and 3.50 mV
with the cell before (hand runs of that deck with the present cells, schematic). That is
21 to 39 % more ripple for 20 % more feed (504 against 420 uA by ratio), and 0.11 to
0.12 mA more supply current in the rail.

Rail bench
~~~~~~~~~~

The bench ``rail`` now instantiates the bias cell, so IREF, IPTAT and V_mid come from
the cells that make them in the IP and follow the corner as they do there. The bias
cell's other outputs feed copies of the devices that take them in the IP. The high load
is a mirror on VNEG whose reference follows the bias cell as the IP's load does at full
bleed: 12 times ICTRL and 35 times IPTC, above the 11 and 30.5 times of the IP's worst
corner, less 3 to 7 % that the mirror loses with its drain 0.2 V above VNEG. The bench
prints the feed, the shunt's current and the load at the high load, and the project row
rail_shunt_spare asks for at least 25 % of the load left in the shunt.

All figures below are from ``signoff sim signoff/txmixer.toml rail --samples 0 -j 2
--out build/rail/rail_a1`` on the schematic of the present cell.

=================================== ======= ======= ======= =============
Figure                              tt      ss_cold ff_hot  limit
=================================== ======= ======= ======= =============
high load, bench mirror (uA)        392.8   270.4   529.7
IP's load at full bleed (uA)        300.4   232.2   391.4
feed (uA)                           529.4   377.7   701.8
load through the feed (uA)          404.3   280.5   543.3
shunt's spare (uA)                  125.1   97.2    158.5
shunt's spare (%)                   30.9    34.7    29.2    25
VNEG at the high load (V)           -0.1977 -0.1955 -0.1915 -0.2 +- 0.025
VNEG at 20 uA (V)                   -0.2053 -0.2019 -0.2030 -0.2 +- 0.025
ripple at the high load (mV pp)     5.66    6.66    5.21    1
ripple at 20 uA (mV pp)             3.83    4.49    3.71    1
ripple about the mean (mV pp)       5.47    6.22    5.05    1
P at the high load (V)              -0.983  -0.876  -1.083
supply current, high load (mA)      0.904   0.649   1.209
clock period (ns)                   60.0    80.5    47.1
t_rail, 0.1 us ramp (us)            0.29    0.63    1.14    2
largest gate pair (V)               1.205   1.092   1.3229  1.32
pump switches' largest pair (V)     1.132   1.022   1.257   1.32
load step to the high load (mV)     63.2    46.7    68.9
same, mean over a period (mV)       53.1    35.3    63.9
mean within 1 mV after step (us)    0.235   0.248   0.249
mean shift 20 uA to high load (mV)  7.44    3.99    11.79
timepoints per us                   3021    2367    3611
=================================== ======= ======= ======= =============

The IP's load row repeats the hand runs above. The clock now follows the bias cell's
IREF (8.7 uA at ss_cold, 12.6 uA at ff_hot), so it runs slower at ss_cold and faster at
ff_hot than with the ideal 10 uA, and the timepoints per us follow it. t_rail now holds
the bias cell's own start-up (0.50 us at ff_hot in the startup bench). The mean shift of
11.8 mV at ff_hot goes with the largest step of load (505 uA). The runs took 292, 226 and
390 s of one thread at tt, ss_cold and ff_hot on a shared machine, where the earlier
bench took 68.7 s at tt by ngspice alone. The bias cell about doubles the devices, and how
much of the rest was the machine's load was not measured.

Whole IP
~~~~~~~~

``signoff sim signoff/txmixer.toml ctrl``, ``startup`` and ``stab`` with ``--samples 0
-j 2 --out build/rail/B_a1`` (B the bench) ran every row of each bench, at tt, ss_cold
and ff_hot and at the new crossing rows at ss, 85 C, 1.08 V with beta 2, on the schematic
of the present cells. Beta 2 throughout; stab at the crossing ran at 0.6 V only, as its
row asks:

=================================== ======= ======= ======= ========= =========
Figure                              tt      ss_cold ff_hot  ss, 85 C, limit
                                                            1.08 V
=================================== ======= ======= ======= ========= =========
loop error, worse end (mV)          0.35    0.57    0.60    0.95      2
V_mid (V)                           0.3990  0.3937  0.3940  0.3920
WELL above VNEG, full bleed (V)     0.229   0.120   0.354   0.171     0.05
WELL at full bleed (V)              0.028   -0.079  0.158   -0.026    -0.3
VNEG at full bleed (V)              -0.2006 -0.1986 -0.1961 -0.1969
bias start-up (us)                  0.35    0.41    0.50    0.28      5
VNEG within 10 % (us)               1.41    1.22    1.69    0.41      5
phase margin at 0.2 V (degrees)     55.2    60.0    49.8    not run   45
phase margin at 0.6 V (degrees)     65.3    67.0    64.8    67.6      45
=================================== ======= ======= ======= ========= =========

Before the change the same crossing gave a loop error of 6.7 mV, VNEG at -0.140 V, a rail
that never reached its band and a loop that stab found open at 0.6 V (design note "Corner
crossings of the circuit with the negative rail"). Against the CI run of 316512d at tt,
ss_cold and ff_hot, the loop error moves by 0.03 mV or less, WELL and its room by 0.015 V
or less, t_rail by 0.17 us or less (1.22 against 1.39 us at ss_cold, where the load is
now smaller), and the phase margin rises by 1.1 to 1.2 degrees at 0.2 V (0.9 degrees
lower at ss_cold) and by 1.8 to 6.8 degrees at 0.6 V.

conv at the three corners (``signoff sim signoff/txmixer.toml conv --corner
tt,ss_cold,ff_hot --samples 0 -j 2 --out build/rail/conv_a1``, schematic, nominal
devices) shows what the tails did to the gain at full bleed, against the CI run of
316512d:

=================================== ======= ======= ======= ===========
Figure                              tt      ss_cold ff_hot  before
                                                            (tt, ss_cold,
                                                            ff_hot)
=================================== ======= ======= ======= ===========
conversion gain, maximum (dB)       20.42   18.75   22.04   20.4, 20.3,
                                                            21.3
supply current (mA)                 7.48    5.28    10.07   7.35, 5.26,
                                                            9.89
substrate current of the PNPs (mA)  0.37    0.28    0.50    0.37, 0.37,
                                                            0.42
LO below the sideband (dB)          49.2    60.1    51.9    54.3, 34.6,
                                                            49.2
=================================== ======= ======= ======= ===========

At tt the gain is unchanged, as the tails' currents are. At ss_cold the old xpta, starved
at 0.089 V, had raised the bleed by about half, and without it the gain at maximum
control falls by 1.5 dB, still 10.7 dB above its row. At ff_hot the old tails were
saturated and 2.2 % above the new ones, which now leave the replica a little more
current, so the bleed and the gain rise (0.7 dB) and so does the substrate current. The
supply current at tt rises by 0.13 mA, mostly the larger feed and the tails' own 11 uA,
against a limit of 12 mA.

range at ff_hot (``signoff sim signoff/txmixer.toml range --corner ff_hot --samples 0 -j 2
--out build/rail/range_a1``, schematic), where the range is smallest, gives 36.5 and
34.8 dB at beta 2 and 10 (36.9 and 35.0 dB in the CI run of 316512d), and at ff, 85 C,
1.08 V 34.3 and 33.0 dB (34.9 and 33.7 dB in the crossing runs), with 19.4 dB of gain at
maximum control there (19.5 dB before). Both ends of the curve moved up at ff_hot
(-14.5 and 22.0 dB at beta 2, against about -15.6 and 21.3 dB), the bottom by more than
the top.

Not run on the present cells: ``make crossings``, range at tt and ss_cold, the rail and
stab benches at ff, 85 C, 1.08 V with either passives (only the hand-run meters above
cover it), ctrl, startup, stab and the rail at beta 10, and mismatch samples. The ripple
and load-step limits of the rail stay open (section "Not met yet").

Figures
-------

The figures in this section belong to the cell and bench before the feed took its PTAT
part, with IREF from an ideal 10 uA and a high load of 263 to 287 uA. Those of the present
cell and bench are in the section "Feed against the full-bleed load".

All figures in this table are from the bench ``rail`` on the schematic, run with
``signoff sim signoff/txmixer.toml rail --corner C --out /work/runs/rail/rail_C_d``
(tt, ss_cold, ff_hot, and ``--corner ff_hot --at vdd=1.08`` for ff at 85 C and 1.08 V),
the rail alone with an NMOS mirror load into VNEG, after a supply ramp of 0.1 us (and
20 us for t_rail). No figure comes from an operating point. The bench's load mirror gives
263 to 287 uA at its high setting instead of 300 uA, because its drain sits only 0.2 V
above VNEG. The first-cut column repeats the tt figures of the cell before this change.

================================= ========= ======= ======= ======= ========= =============
Figure                            first cut tt      ss_cold ff_hot  ff 1.08 V limit
                                  (tt)
================================= ========= ======= ======= ======= ========= =============
VNEG at the high load (V)         -0.1992   -0.1989 -0.1997 -0.1958 -0.1948   -0.2 +- 0.025
VNEG at 20 uA (V)                 -0.2020   -0.2041 -0.2049 -0.2026 -0.2023   -0.2 +- 0.025
high load (uA)                    276       276     263     286     286
ripple at the high load (mV pp)   5.95      3.98    6.04    3.50    3.51      1
ripple at 20 uA (mV pp)           4.80      2.99    4.25    2.78    2.74      1
ripple about the mean (mV pp)     5.90      3.94    5.75    3.44    3.45      1
P at the high load (V)            -0.939    -1.022  -0.861  -1.157  -0.899
supply current, high load (mA)    0.557     0.572   0.516   0.621   0.561     0.8 at tt
clock period (ns)                 33.2      60.2    70.9    55.7    50.5
t_rail, 0.1 us ramp (us)          2.03      0.33    0.35    0.34    0.36      2
largest gate pair (V)             1.294     1.205   1.091   1.3226  1.083     1.32
pump switches' largest pair (V)   1.294     1.146   1.007   1.276   1.021     1.32
load step 20 to 300 uA, peak (mV) 65        60      55      65      69
same, mean over a period (mV)     59.7      46.2    35.9    53.6    58.5
mean within 1 mV after step (us)  0.73      0.19    0.19    0.20    0.21
mean shift 20 to 300 uA (mV)      2.66      5.05    3.49    6.58    7.31
timepoints per us                 4488      3029    2651    3272    3292
================================= ========= ======= ======= ======= ========= =============

t_rail after the 20 us ramp is below zero at every corner (VNEG is in its band before the
ramp ends). The largest gate pair at every corner is now the pre-driver's output preb to
VSS. The pump switches' pairs, which set the figure in the first cut, reach 1.276 V at
ff_hot, mostly during start-up. The mean shift from 20 to 300 uA doubled because the
narrower input pair has less gain. The first cut's figures at ss_cold and ff_hot were
11.3 and 4.92 mV of ripple, 1.151 and 1.372 V of gate pair and 3866 and 4797 timepoints
per us.

Start-up in the whole IP
------------------------

The startup bench measures the time from the end of the supply ramp until VNEG stays
within 10 % of -VMID/2, in the whole IP at maximum control, after ramps of 5 us and
0.1 us. With the first-cut rail CI measured 5.14 us at tt.

What held VNEG back was the set-point divider, not the load. Hand runs of a copy of the
startup deck with zero-volt meters in series with xfeed, xshunt and the buffer's output
NMOS xon, run by ngspice directly with the corner's model sections, gave at tt after the
0.1 us ramp: VNEG at -0.229 V 2 us after the ramp and creeping back at about 0.3 mV per
100 ns, with sense held at +0.5 mV by the amplifier while the resistors alone would put it
at -19.6 mV. That is charge left on C2 (then 2.7 pF) by the start-up transient, which
decayed with R2 C2 = 5.4 us, so VNEG stayed more than 10 % too negative until 5.1 us.
The same runs gave 5.14 us at tt and 4.53 us at ff_hot after the 0.1 us ramp, and 2.94
and 2.60 us after the 5 us ramp.

The whole IP's load shows too, but briefly. While the WELL loop settles, xon draws up to
374 uA at tt (297 uA at ss_cold) and the buffer's follower sinks take 50 uA more from
VNEG, which exceeds the feed (436 uA at tt, 345 uA at ss_cold). The shunt then turns off
and VNEG rises for about 0.3 us at tt (to -0.106 V) and 0.8 us at ss_cold (to -0.145 V),
until WELL settles. In steady state xon carries 242 uA at tt and 250 uA at ss_cold, which
leaves the shunt 133 and 45 uA.

================================================ ======= ====== ======== ==========
Run (whole IP, startup deck)                     corner  ramp   t_rail   source
                                                                (us)
================================================ ======= ====== ======== ==========
first-cut cell                                   tt      0.1 us 5.14     hand run
same                                             tt      5 us   2.94     hand run
same                                             ff_hot  0.1 us 4.53     hand run
same                                             ff_hot  5 us   2.60     hand run
C1 0.2 pF, C2 0.54 pF, input pair 4u/4u          tt      0.1 us 1.94     hand run
and C2 0.66 pF, shunt gate 0.75 pF               ss_cold 0.1 us 2.21     hand run
same                                             ff_hot  0.1 us 1.76     hand run
pump of this change, capacitor on ring1          tt      worst  1.60     signoff sim
same                                             ss_cold worst  2.00     signoff sim
same                                             ff_hot  worst  1.73     signoff sim
same                                             ff 1.08 worst  1.91     signoff sim
present cell, both ramps                         tt      worst  1.60     signoff sim
same                                             ss_cold worst  2.01     signoff sim
same                                             ff_hot  worst  1.73     signoff sim
same                                             ff 1.08 worst  1.89     signoff sim
================================================ ======= ====== ======== ==========

The hand runs are ``mk.sh NAME CORNER RAMPS CELLS`` in /work/runs/rail/hand, outside the
project. The signoff runs are ``signoff sim signoff/txmixer.toml startup --corner C
--out /work/runs/rail/su_C_b`` and ``su_C_d`` for the present cell (and ``--corner ff_hot
--at vdd=1.08``). The bias cell's t_on in the present cell's runs is 0.35, 0.41, 0.50 and
0.84 us.

The ctrl bench on the present cell (``signoff sim signoff/txmixer.toml ctrl --corner C
--out /work/runs/rail/ctrl_C_d``) gives well_room_v 0.226, 0.103 and 0.357 V,
veb_err_mv 0.81, 1.16 and 2.89 mV and vneg_v -0.198, -0.196 and -0.192 V at tt, ss_cold
and ff_hot. The rail carries full bleed at ss_cold. The stab bench at tt (run stab_tt_b,
with the capacitor on ring1) gave 54.3 and 62.7 degrees at VCTRL 0.2 and 0.6 V, against
54.8 and 63.0 degrees in CI with the first cut's rail.

Pump attempts
-------------

These ran on a shortened copy of the bench outside the project (300 uA from the NMOS
mirror load until 2.6 us, 20 uA until 3.6 us, 300 uA again until 5 us, the same supply
ramp and corner models, maximum step 2 ns), run by ngspice directly as ``rail.sh NAME
CORNER CELL "" step.sp`` in /work/runs/rail/hand. Ripple is pp over 2.1 to 2.6 us, the
gate pair is the largest of A to B, A or B to VSS and A or B to P over the whole run, and
timepoints count the whole 5 us. Every row below has the compensated divider of the
present cell, except the first-cut row at ff_hot, whose ripple still holds the slow
start-up tail. Drivers are given as PMOS/NMOS width, switches as the PMOS switch width.

============================================== ======= ======= ====== ===== ====== ======
Run (short bench, hand run)                    corner  ripple  P (V)  P pp  pair   points
                                                       (mV pp)               (V)    per us
============================================== ======= ======= ====== ===== ====== ======
first-cut cell                                 ff_hot  10.0    -1.074 0.397 1.373  4715
first-cut pump (drivers 24/10, switches 20)    tt      7.85    -0.939 0.384 1.295  4405
same                                           ss_cold 10.5    -0.747 0.427 1.151  3808
drivers 12/16                                  ff_hot  7.58    -1.070 0.312 1.365  4630
and switches 40                                tt      7.88    -0.938 0.323 1.194  4732
same                                           ss_cold 11.1    -0.739 0.425 1.060  4027
same                                           ff_hot  7.46    -1.075 0.323 1.308  5107
and switches 60                                ff_hot  7.43    -1.071 0.330 1.286  5217
drivers 6/16, switches 40                      ff_hot  7.75    -1.027 0.277 1.256  5137
same                                           ss_cold 32.3    -0.527 0.470 1.020  3967
and half clock, flying caps x2                 tt      13.1    -0.872 0.365 1.115  2622
same                                           ff_hot  10.3    -1.042 0.310 1.260  2778
drivers 12/16, switches 40, half clock, x3     tt      8.28    -0.992 0.279 1.182  2597
same                                           ss_cold 10.2    -0.817 0.344 1.038  2271
same                                           ff_hot  7.38    -1.131 0.268 1.329  2778
same with switches 80                          ff_hot  7.48    -1.133 0.283 1.296  2887
drivers 12/16, switches 40, half clock, x4     tt      6.86    -1.009 0.238 1.167  2588
same with switches 80                          tt      6.70    -1.017 0.243 1.152  2727
same                                           ss_cold 7.24    -0.854 0.285 1.013  2411
same                                           ff_hot  6.25    -1.152 0.247 1.283  2908
and the smaller capacitor on ring1             tt      6.51    -1.020 0.227 1.166  3008
and the amplifier's well on its tail           ff_hot  4.82    -1.155 0.233 1.296  3254
and the smaller capacitor on ring3 (present)   tt      4.22    -1.022 0.225 1.146  2989
drivers' gates with 95 fF to VSS each          ff_hot  4.76    -1.148 0.333 1.290  3466
============================================== ======= ======= ====== ===== ====== ======

What the runs show:

* At a clock edge the driver sees only the series of the flying capacitor and the plate's
  small parasitics, so clk and the plate jump by most of a swing within 0.1 ns whatever
  the driver's size. The rising plate then stalls above VSS (0.16 V at ff_hot in the first
  cut) until its PMOS switch has taken the droop charge, and the falling plate is already
  at -VDD. A weaker pull-up and a wider PMOS switch lower the stall, a larger flying
  capacitor lengthens it, and the pull-up cannot go below about 12 um because at ss_cold
  clk then fails to reach VDD within the phase (P at -0.53 V with 6 um).
* The worst pair of the short bench falls in the first 0.3 us, while P is still charging;
  in steady state it was 1.274 V at ff_hot with the capacitor on ring1.
* Timepoints per edge stay near 60 whatever the edge rate, because the step control
  scales with the edge, so only fewer edges per us cut the count. Halving the clock cut
  the count per us by about 40 %.
* At half the clock with the same droop (flying caps x2) VNEG's ripple rose by 1.7 times.
  The ripple tracks P's sawtooth through the feed into the shunt's 1/gm, and the hold
  capacitor filters less at the lower frequency, so the flying capacitors went to x4,
  which lowers P's sawtooth to 0.24 V pp and the ripple below the first cut's.

Ring start. With the project's reltol of 1e-4 the ring starts in every run above. With
reltol 1e-3 and a 20 ns maximum step (hand runs of the short bench at tt, ``coarse.sp``)
neither the first-cut cell nor the new pump with equal ring capacitors started within
5 us. With the smaller capacitor on ring1 the ring started, and that run then stopped at
0.28 us with a time step too small in the pump well's isolbox diode, which belongs to the
looser tolerance. With the smaller capacitor on ring3 (present cell) the ring started and
the run went through all 5 us (VNEG -0.2046 V at 300 uA). With a 5 ns maximum step the
equal ring also started. Only the start is read from these runs.

Pump tone and duty. The clock's duty sets a component of VNEG at the clock frequency,
because the two pump phases then deliver unequal charge. The short bench at tt, with
VNEG's components taken over whole clock periods between 1.5 and 2.55 us, gave:

============================================ ====== ======== ========
Ring (short bench, hand run, tt)             duty   VNEG at  VNEG at
                                                    clock    2 x clock
                                                    (mV)     (mV)
============================================ ====== ======== ========
first-cut pump, 33.2 ns                      0.473  0.59     2.19
new pump, equal capacitors, 67.3 ns          0.473  0.59     1.72
smaller capacitor on ring1, 60.2 ns          0.460  0.86     1.41
smaller capacitor on ring2, 60.2 ns          0.475  0.45     1.40
smaller capacitor on ring3, 60.2 ns          0.481  0.19     1.45
============================================ ====== ======== ========

The capacitor therefore sits on ring3.

conv at tt (``signoff sim signoff/txmixer.toml conv --corner tt --samples 0 --out
/work/runs/rail/conv_tt_d``) prints spur_dbc -34.4 dBc at 925 MHz (-34.8 dBc at 875 MHz
with the capacitor on ring1, run conv_tt_b), where the CI run of the first cut printed
-43.3 dBc (at 1825 MHz in a conv run of the first cut outside this work). That jump is mostly not the pump. The measure sums the three bins
around the strongest free bin, and next to 925 MHz lies the 920 MHz bin, which holds the
Hann leakage of the mixer's own product at 915 MHz (LO plus three times the baseband,
-28.7 dBc). Read bin by bin, 920 MHz is at -34.8 dBc in this run and at -34.4 dBc in a
conv run of the first cut at tt (/work/runs/t1/conv, made outside this work), while
the pump's own bins at 925 and 930 MHz read -46.3 and -48.8 dBc here against -49.3 and
-53.7 dBc there. With the slower pump its tones sit closer to the sidebands, so the
strongest free bin is now one next to a product, where the first cut's was at 1825 MHz.

CPU time. The rail bench's deck, run by ngspice directly at tt (both transients, 10.1 and
22.5 us), took 99.4 s of one thread with the first-cut cell and 68.7 s with the present
cell with the capacitor on ring1. In the whole IP, the hand run of the startup deck after the 0.1 us ramp at tt
(6.1 us) took 158 s of one thread and 28782 timepoints with the first-cut pump and the
compensated divider, and 123 s and 19293 timepoints with the capacitor on ring1, so a
microsecond of the whole IP costs about 20 s instead of 26 s. The rest of the IP and the
20 ns step limit between edges hold the saving in CPU time below that in timepoints.

Not met yet
-----------

Ripple. VNEG carries 5.2 to 6.7 mV pp at the high load against 1 mV in the present bench
(3.5 to 6.0 mV in the earlier bench with the cell before the feed took its PTAT part),
mostly at twice the pump frequency. The larger feed raised it (section "Feed against the
full-bleed load"). About
4 mV of the feed's gate-to-P error remains, and the feed's drain junction and overlap
couple P's steps straight into VNEG, roughly 75 fF against the 9.6 pF hold. A cascode on
the feed (tried with its gate on VSS) leaves the feed in triode at ss_cold, so it needs a
gate bias just above VSS. P now sits 0.11 V lower at ss_cold than in the first cut, which
gives such a cascode that much more room. The pump tones at the LO sidebands now sit at
plus and minus 14 to 20 MHz and twice that (conv, above).

Largest gate pair at ff_hot. The pump switches are at 1.257 V in the present bench (1.276 V
before), but the pre-driver's output preb rises 2.6 mV above VDD for about 0.2 ns when its input pre rises, through the
overlap capacitance of its own devices, so preb to VSS reads 1.3229 V against 1.32 V
(1.3226 V before)
(2.1 mV in the short bench with the capacitor on ring1). 95 fF of cap_cmim on pre and
preb (last row of the pump attempts) cut the kick only to 1.5 mV and raised P's sawtooth
from 0.23 to 0.33 V pp, so they are not in the cell. pre reaches 1.32026 V the same way.
Every node that swings from rail to rail sits at the limit when VDD is 1.32 V, so this is
a kick of a fraction of a millivolt to about three, not a stress of the pump. It stays
listed.

CPU time. 3021 timepoints per us in the rail bench at tt (2367 at ss_cold and 3611 at
ff_hot, where the clock now follows the bias cell's IREF) against 4488 in the first cut.

Load step. The step from 20 uA to the high load (250 to 505 uA) in 10 ns moves VNEG by
47 to 69 mV at once, because the shunt's gate is held by its capacitor and only the
shunt's own V_GS absorbs the step. The mean over one clock period settles within 1 mV in
0.24 to 0.25 us at tt, ss_cold and ff_hot (0.19 to 0.21 us for the 250 uA step of the
earlier bench).

Attempts on the ripple, first cut
---------------------------------

The attempts below ran on the first-cut cell and a shortened copy of the bench outside
the project (300 uA from the NMOS mirror load until 3.1 us, 50 uA until 4.6 us, 300 uA
again until 6.1 us, the same supply ramp and corner models), on the schematic. Their
ripple figures take pp over 0.5 us windows and so hold some slow settling too, and they
compare only with each other. None of the three changes is in the cell.

============================================ ======= ======= ======= ======== ========
Run (short bench, hand run)                  corner  ripple  ripple  VNEG at  largest
                                                     300 uA  50 uA   300 uA   B to A
                                                     (mV pp) (mV pp) (V)      (V)
============================================ ======= ======= ======= ======== ========
first-cut cell                               tt      11.1    5.1     -0.2032  1.295
cascode on the feed, gate bootstrapped to P  tt      8.6     2.9     -0.2023  1.295
same                                         ss_cold 29.0    6.4     -0.2359  1.152
plus a 200 kohm filter on the feed gate      tt      59.0    7.0     -0.3195  1.295
longer pre-drivers and drivers (l 0.5, 0.3)  tt      13.0    8.1     -0.2029  1.195
same                                         ff_hot  8.8     8.6     -0.1976  1.317
============================================ ======= ======= ======= ======== ========

The cascode (an NMOS in the feed's well, its gate about 0.2 V above the feed's gate
through 7 kohm of rppd, bootstrapped to P) halves the ripple at 50 uA, but at ss_cold
the stack of feed and cascode needs more than the 0.4 V left between VNEG and the top
of P's sawtooth, so VNEG falls to -0.236 V at 300 uA. The gate filter (200 kohm and the
2 pF bootstrap) slows the feed at start-up by some 2 us, and the shunt loop then
overshoots. The longer drivers slow the clock edges and bring the switches' gate pair
under 1.32 V at ff_hot, but the pump's overlap doubles P's ripple (0.58 V pp at tt) and
VNEG's with it, and the timepoints per us stay at 4500 to 4900.

What those runs showed about the mechanism:

* Within one period VNEG follows P's sawtooth (0.3 V pp) with a ratio of about 1 %,
  in phase and with a lag of a few ns. At the pump frequency VNEG is not a capacitive
  node: the shunt's 1/gm (about 300 ohm) sits in parallel with the 9.6 pF hold, so a
  feed current that moves by 6 uA (1.5 %) over the sawtooth gives about 2 mV. The
  feed's 20 uA reference loses about that share into the parasitic capacitance of the
  bias path (the PMOS cascode's drain), which must follow P's 0.3 V ramp.
* More hold capacitance therefore buys little until the shunt's gm stops setting the
  impedance. Cutting P's ripple (more flying capacitance, or a MOS reservoir at P) or
  taking the feed's reference from a path that does not move with P acts on the
  cause.

Not run: no mismatch sample, no conv or stab run on the present cell, and no stability
run other than the load step.
