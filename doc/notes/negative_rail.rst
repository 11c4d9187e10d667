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
