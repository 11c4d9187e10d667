Negative rail, quad body tie and denser junctions
=================================================

The first cut did not fit a 1.08 V supply at either temperature end. Cold, full bleed at
beta 2 needed 0.842 V of V_EB below source nodes that I1 held at 0.806 V, so WELL would
have had to sit 36 mV below VSS. Hot at low supply, I1's PTAT headroom and the quad's
V_SG crushed the input pair into triode (40 mV of V_SD at ff, 85 C, 1.08 V). Hot, the
junctions' ideality at low density also shrank the span. No sizing of I1 closes the cold
end (design review R24), so the architecture changed in three places.

What changed
------------

.. list-table::
   :header-rows: 1

   * - Change
     - Why
   * - New block txmix_rail: a regulated rail VNEG at -V_mid/2 (about -0.2 V) from an
       on-chip charge pump. The WELL buffer's output NMOS, and the follower and its bias
       diode that drive its gate, sit on VNEG. The output PMOS stands 20 uA instead of
       150 uA.
     - WELL can go below VSS at full bleed (R18, R24, R26). Every microampere of the
       pull-up also flows into the rail, so it was cut.
   * - The quad's two pairs sit in n-wells tied to their own common sources, and the quad
       is three times as wide (144 um by 0.2 um a device). The LO stays DC-coupled at 0 V.
     - Without body effect the quad's V_SG drops by about 0.2 V, which gives the input
       pair its V_SD when hot at low supply (R17, R25). This replaced the first proposal,
       quad gates biased from VNEG through coupling capacitors: the rail's reviewer
       showed the body tie gives the same room with no rail load, no 8 pF of coupling and
       no LO loss.
   * - Six bleed units a side and two in the replica instead of 24 and 8, gates held
       off at VDD; S raised from about 0.35 to 0.40.
     - Each junction runs four times denser, where the kit's ideality stays near 1 when
       hot (R19). The rail pays for the extra 28 mV of V_EB that the density costs at
       -40 C.
   * - I1's cascodes at half width (120 um by 0.5 um each).
     - Their drains and overlaps are most of the source-node capacitance (R27). The
       cascode's source node moves, not SP, so the narrower device costs only I1's own
       V_SD.

Hand runs before the build
--------------------------

These come from scratch copies of the circuit with an ideal -0.2 V source in place of the
rail, run with ``signoff sim`` on the schematic, so they show the direction and not the
final figures.

.. list-table:: Gain range in dB, beta 2 / 10
   :header-rows: 1

   * - Step
     - tt
     - ff_hot
     - ff, 85 C, 1.08 V
   * - First cut (signoff run)
     - 37.0 / 30.5
     - 27.5 / 22.4
     - 17.7 / 17.2
   * - Rail, quad gates at -0.2 V, 24 and 8 units
     - 35.2 / 29.2
     - 27.3 / 22.3
     - 27.7 / 23.1
   * - and 3 and 1 units, S 0.40, cascodes halved
     - 43.1 / not run
     - 36.0 / 34.4
     - 34.7 / 33.6
   * - 6 and 2 units instead (WELL 13 mV higher at ss_cold)
     - not run
     - not run / 32.8
     - not run / 32.5
   * - and quad body-tied instead of rail-biased
     - 43.2 / 41.2
     - not run
     - 33.5 / 32.0

The rail alone moves the hot range little: with the pair out of triode the span is then
set by the junctions' ideality. Denser junctions recover it. A transconductance probe
(hand run, baseband to the pair's drain current with the LO at rest) showed why: at
ff_hot the 24-unit array gave 0.15 to 3.75 mS over the span (beta 2) and 0.23 to 2.86 mS
(beta 10), while the floor with no bleed at all is 0.065 mS, so both ends moved in
from the junctions and not from the floor.

With 6 and 2 units, full bleed at ss_cold and beta 2 needs WELL at -0.122 V (hand run,
ideal rail), which leaves 78 mV above a -0.2 V rail.

Review and attempts
-------------------

The first rail proposal (pump switches driven from VDD, a set point from a constant-gm
current into rsil, an RC filter before the loads, quad gates on the rail) was given with
the specification to a reviewer who had no part in it. The reviewer built it in a
scratch copy and found ten faults (V1 to V10 in the design review table): the rail came
out at -86 mV at ss_cold, the switches saw up to 2.4 V of gate voltage, an operating point
cannot hold a pump so the AC stability bench and every bench that starts from .op would
see a wrong state, and a 400 MHz ring would cost about 40 CPU hours in CI. The rail was
redesigned for each before it was built (design note on the rail), the stability bench
now measures the loop gain from two transient injections, and the quad's room comes from
the body tie.

For the rows that missed at ss_cold and when hot, the first cut was attempt one and this
change is attempt two.

Changes made while closing the corners
--------------------------------------

Three things showed only with the built rail in the whole IP (hand runs of ctrl and
conv on the schematic, before the signed-off run):

* The rail's feed of 420 uA could not carry full bleed at ss_cold: the bleed base current
  was about 0.4 mA at tt, and VNEG rose to -0.13 V. The replica's current was halved
  (2.75 uA at mid control), which halves the well current at every control setting and
  moves the whole span down by 6 dB of G_j. VNEG then held -0.21 V at ss_cold with WELL
  at -0.093 V. The cost is LO leakage: I1's offset is referred to the input through
  G_j,max, so it doubles.
* The rail's set-point divider was not compensated for the amplifier's input, which left
  a pole-zero pair of about 1 us: from a start at the rail's level, VNEG took 2 us to
  settle. With the divider compensated it settles within 0.5 us.
* At the bottom of the span the output NMOS, with its source on VNEG and its body on
  VSS, had a threshold low enough at ff_hot to leak more than the 20 uA pull-up, so the
  loop lost the bottom of the span (errors of 68 to 98 mV, a range of 20.6 and 17.7 dB at
  ff_hot). The devices on VNEG now sit in an isolated p-well on VNEG, the follower's sink
  carries 40 uA and the pull-up 60 uA. ff_hot's range came back to 36.3 and 34.5 dB and
  that of ff, 85 C, 1.08 V to 34.7 and 33.5 dB (range bench, hand runs on the final
  circuit).

The rail's ripple is still 3.9 to 6.9 mV (5 to 11 mV in the first cut), and through the
output NMOS it reaches WELL and shows as tones at the sidebands plus and minus the pump
frequency. The rail's note lists what was tried.

Loop error at the bottom of the span
------------------------------------

With the output devices in their own p-well the loop error (SCM less Y) was still
4.16 mV at ff_hot against the 2 mV of ctrl_veb_error, all of it at the bottom of the
span (0.32 mV at the top). The output NMOS does not leak past the pull-up there. It
carries the pull-up's 72 uA plus 4 uA of well current at a V_GS of only 0.14 V, because
at ff and 85 C its threshold is low, and the follower holds o1 one V_GS (0.26 V) above its
gate. That puts o1 at 0.17 V, where the cascode xac2 has 25 mV of V_DS and the first
stage's gain has fallen from about 200 to 14.

.. list-table:: Buffer at VCTRL 0.2 V before the change (scratch copy of the ctrl deck, node
   averages over 4.5 to 5 us, hand runs on the schematic)
   :header-rows: 1

   * - Node or device
     - tt
     - ss_cold
     - ff_hot
   * - o1 / o1x (V)
     - 0.327 / 0.585
     - 0.510 / 0.730
     - 0.174 / 0.458
   * - m1, the cascode's source (V)
     - 0.264
     - 0.335
     - 0.150
   * - g2 / VNEG (V)
     - -0.008 / -0.223
     - 0.087 / -0.215
     - -0.083 / -0.220
   * - xon, current / pull-up current (uA)
     - 60.5 / 58.9
     - 49.4 / 48.5
     - 76.1 / 71.9
   * - loop error (mV)
     - 0.97
     - 1.18
     - 4.16

The first stage's gain comes from a DC sweep of txmix_ctrl alone at ff_hot with WELL held
at 0.339 V, VNEG at -0.22 V and ideal bias currents (hand run). SCM less Y had to be
4.4 mV to hold o1 at 0.17 V, which is the error that the ctrl bench shows, and the gain
there was 14 V/V against 195 V/V at o1 = 0.39 V.

The smaller errors at the other corners have a second source. The pair's two drains sit
apart (o1x less o1 is 0.26 V at tt), and through the pair's channel-length modulation the
error moves by 5 to 10 mV per volt of that difference. Both are mended by raising o1 at
the bottom of the span.

Fix. The follower xfo is now 3 um wide instead of 10 um, which raises its V_GS at 40 uA by
0.10 to 0.13 V (a diode-connected device at 40 uA, hand run at tt, ss and ff), so o1 stays
above 0.3 V at the bottom of the span and comes closer to o1x at the top. The pull-up
stays at 60 uA, so the rail carries nothing more. The narrower follower has less gm, and
with the output gate's capacitance that costs about 2 degrees of phase margin at the bottom
of the span at ff_hot. Halving the output NMOS in width and length (75 um by 0.5 um, the
same W/L and a quarter of the gate) gave those degrees back, but at ss_cold and full bleed,
where it has only 0.12 V of V_DS, the short device lost loop gain (10 dB at 0.2 MHz against
16 dB) and 6 degrees of margin, so it was not kept.

.. list-table:: Variants tried (scratch copies of txmix_ctrl in the ctrl and stab decks,
   hand runs on the schematic; loop error at VCTRL 0.2 / 0.6 V in mV, phase margin in
   degrees)
   :header-rows: 1

   * - Variant
     - error, ff_hot
     - error, ff, 85 C, 1.08 V
     - error, ss_cold
     - margin, ff_hot, 0.2 V
     - margin, ss_cold, 0.6 V
   * - before (xfo 10 um, xon 150 um by 1 um)
     - 4.16 / 0.32
     - not run
     - 1.18 / 0.72
     - 50.8
     - 55.4
   * - xfo 2 um
     - -0.27 / -0.90
     - -0.41 / -1.59
     - 0.26 / -0.67
     - 48.6
     - not run
   * - xfo 2 um, xon 75 um by 0.5 um
     - -0.56 / -1.24
     - not run
     - not run
     - 50.7
     - not run
   * - xfo 4 um, xon 75 um by 0.5 um
     - 0.04 / -0.62 (1)
     - -0.08 / -1.14
     - 0.33 / -0.59
     - 51.1
     - 49.6 (2)
   * - xfo 3 um (kept)
     - 0.16 / -0.54
     - 0.05 / -0.97
     - 0.60 / -0.10
     - 48.9
     - 59.4

(1) ``signoff sim signoff/txmixer.toml ctrl --corner ff_hot``, and (2) ``signoff sim
signoff/txmixer.toml stab --corner ss_cold`` with the beta-following feed of V_mid's
junction as well; both outside CI. The margin before the change at ss_cold, 0.6 V was 54.0 degrees in
the CI run of 88e9ce4 and 55.4 in the scratch deck.

The kept circuit on the schematic, outside CI. These runs also carried a feed of V_mid's
junction that follows the PNP's beta, tried in the bias cell and not kept (design note on
V_mid), and the rail before its change to half the clock. The CI run in the README gives
the figures of the circuit as it stands. Loop error from ``signoff sim
signoff/txmixer.toml ctrl --corner C`` (the crossing with ``--at vdd=1.08``), phase margin
from ``signoff sim signoff/txmixer.toml stab --corner C``:

=========================== ================ ============ ============= ============
Corner                      error 0.2 / 0.6  WELL room    V_mid         margin 0.2 /
                            V (mV)           (V)          (V)           0.6 V (deg)
=========================== ================ ============ ============= ============
tt                          0.21 / -0.32     0.238        0.3990        55.0 / 63.2
ss_cold                     0.61 / -0.10     0.116        0.3940        60.5 / 59.5
ff_hot                      0.16 / -0.54     0.368        0.3943        49.1 / 63.4
ff, 85 C, 1.08 V            0.06 / -0.96     0.140        0.3925        not run
=========================== ================ ============ ============= ============

WELL at full bleed at ss_cold is -0.091 V (well_forward_bias, at least -0.3 V). The
scratch decks of the variants table agree with these sign-off runs within 0.01 mV at
ff_hot, ss_cold and 1.08 V.

This was the third attempt on ctrl_veb_error, and it meets the row at every corner with
about 1 mV of margin.
