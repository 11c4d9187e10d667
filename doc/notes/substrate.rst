Substrate under the bleed array
===============================

Every forward bleed junction is also the emitter of a vertical PNP whose collector is the
p-type silicon right under WELL's n-well. At full bleed these PNPs put 0.37 to 0.42 mA
into it at beta 2 (isub_ma of conv, schematic, in the CI run that the README names), and
about ten elevenths of the emitter current at beta 10. The taps planned below take that
current back to VSS. The netlist carries the silicon under the array as one node,
ARRAYSUB: the PNPs' collectors feed it, WELL's n-well junction sits on it, and it returns
to VSS through the resistance that the tap plan gives. The project row well_forward_bias
reads WELL against ARRAYSUB.

Array and taps
--------------

The array holds 14 bleed units, 6 on SP, 6 on SN and 2 on REP. Each unit is the kit's
Magic generator's sg13_lv_pmos at w = 20 um, l = 0.13 um and four fingers, drawn without
a guard ring of its own. That gives an Activ of 5.00 um along the fingers by 2.34 um
across, a poly end cap of 0.18 um at one end and gate contacts reaching 0.37 um past the
Activ at the other.

The units sit end to end along their fingers in two rows of seven, so each row's n-well is
one unit wide and no emitter is more than 1.5 um from the well's edge. An n+ tie of WELL
crosses the row at both ends of every unit. A p+ substrate tap runs between the rows, a
p+ ring runs around them, and an n-well guard at VDD closes around the ring. Every unit
faces the same way, in a common-centroid order (A on SP, B on SN, R on REP):

::

    guard (VDD) and p+ ring around both rows
    row 1    A  B  A  R  B  A  B
             p+ tap
    row 2    B  A  B  R  A  B  A

.. list-table:: Dimensions of the plan in um, with the rule that sets each
   :header-rows: 1

   * - Feature
     - Size or space
     - Rule
   * - n-well enclosure of the units' p+ Activ
     - 0.31
     - NW.c
   * - WELL's n-well, each row
     - 2.96 by 43.27
     - from the rows below
   * - n+ tie of WELL, 8 a row
     - 0.30 by 2.48 of Activ, 0.24 inside the well
     - NW.e
   * - tie to unit Activ, gate-contact end
     - 0.44
     - Gat.d (0.07 from the contact head)
   * - tie to unit Activ, end-cap end
     - 0.33
     - pSD.i (0.30) and pSD.d1 (0.03)
   * - unit pitch along a row
     - 6.07
     - tie, 0.33, unit, 0.44
   * - p+ tap between the rows
     - 0.30 by 43.75, 0.24 from each well
     - NW.f
   * - n-well to n-well between the rows
     - 0.78
     - NW.b (0.62)
   * - p+ ring
     - 1.32 wide, 0.24 from the wells, opening 43.75 by 7.18
     - NW.f
   * - n-well guard at VDD
     - 1.00 wide with a 0.30 n+ tie along it, 0.24 outside the ring
     - NW.b1 (1.80 to WELL's n-well), NW.f
   * - outline over the guard
     - 48.87 by 12.30
     -

The rules are those of the kit's layout rules (SG13G2 Layout Rules, sections 5.1 NWell,
5.8 GatPoly, 5.10 pSD and 7.2 Latch-up Guidelines). The ring's width fills the space that
NW.b1 leaves between WELL's n-well and the guard. The middle tap and the ring carry a
contact at every minimum pitch and join in Metal1, and they reach the IP's VSS pin on a
Metal2 line of their own that carries no other current of the core. That line must stay
below 5 ohm, under half a percent of the return.

The kit's latch-up rules ask for an n-well tie within 20 um of any p+ in an n-well (LU.a)
and a substrate tie within 20 um of any n+ in the p-well (LU.b), and limit how far a tie's
Activ may reach past its contacts (LU.c to LU.d1). The plan keeps every emitter within
3 um of a tie of WELL and has no n+ in the p-well. The double guard rings of section 7.2.1
are asked for around devices tied to a pad, which the array is not, so the kit's rules do
not ask for the n-well guard. We draw it anyway. WELL sits below VSS at ss_cold and the
silicon under the array rises, so WELL's n-well can forward-bias into it, and the
electrons it then injects would otherwise reach I1's and the input pair's n-wells at VDD.
Note that the kit's KLayout deck checks LU.b alone, and that the layout rules leave the
latch-up checks off unless they are switched on, so LU.a holds by this plan and not by a
check.

Return resistance
-----------------

The collector current leaves WELL's n-well through its bottom, under the emitters, into
the p-type epitaxial layer. The kit's process specification gives that layer as 3.75 um
of 20 ohm cm on a bulk of 50 ohm cm (SG13G2 Process Specification, Fig. 1.1.2, the
cross-section below Metal1 for passive modelling), and holds the bulk between 37.5 and
62.5 ohm cm (section 2.13, substrate resistivity). It gives neither the n-well's depth
nor the doping of the p-well implant. We count the p-type silicon beside the wells, under
and between the taps, as part of the taps, whose resistance the kit gives, and charge the
spreading to the epitaxial layer below the well bottoms.

Taps. The kit's substrate tie ptap1 is a plain resistor whose schematic symbol computes
R = 1 / (A / 9.8e-10 + P / 9.8e-4) ohm from the tie's area A in m2 and perimeter P in m.
The middle tap (13.13 um2, 88.1 um) gives 9.68 ohm and the ring (141.42 um2, 214.28 um of
inner and outer edge) 2.76 ohm, 2.15 ohm together.

Spreading. Across a row, the well bottom is a window of width W = 2.96 um in a plane at
the taps' potential, fed over its middle a = 2.34 um by the emitters, with 20 ohm cm
below it. The map w = arcsin(2z/W), with z measured from the window's centre, turns that
half-plane into a half-strip with grounded sides, where a line source has an elementary
potential. The mean potential over the feed
gives, per unit length of one row,

::

    R L = (rho / pi) F,    F = < ln | cos((u + v)/2) / sin((u - v)/2) | >

where u = arcsin(2x/W) and v = arcsin(2y/W), averaged over x and y spread evenly across
the feed. For a/W = 0.79 the average is F = 1.606, so R L = 102 kohm um for one row. The
two rows of L = 43.27 um in parallel give

::

    R_spread = rho F / (pi N L) = 0.2 ohm m * 1.606 / (pi * 2 * 43.27 um) = 1.181 kohm

The return is therefore 1.183 kohm, and nearly all of it is the epitaxial layer. The tie
formula charges 1 kohm um for each um of tap edge (its 9.8e-4 ohm m), while spreading in
20 ohm cm costs rho/pi = 64 kohm um times a logarithm of the geometry, so more or wider
taps cannot buy much. What sets R_spread is the length of well edge that the current can reach, which is
why the rows run along the fingers. Rows across the fingers (a well 6.10 um wide with
the ties along one side, 18.26 um long) give F = 1.54 over less than half the length,
2.69 kohm by the same formula.

The estimate leaves out, with the sign of each error:

* the bulk below 3.75 um, at 50 rather than 20 ohm cm (raises it);
* a p-well beside the wells that conducts less than the taps assume, so that the current
  also climbs the well's depth through the epitaxial layer (raises it);
* collection at the n-well's sidewall under the trench, which lands in the p-type silicon
  beside the well directly (lowers it);
* the substrate's rise in resistivity with temperature, for which the kit gives no
  coefficient, so the netlist keeps the 27 C value and the hot figures are optimistic;
* along the rows we count the whole 43.27 um, with the 1.07 um around each tie where no
  emitter feeds (lowers it a little).

Netlist
-------

The return sits in cells/txmix.sp beside the PNPs, outside the drawn core, and
benches/stab.sp repeats it where it wires the blocks by hand.

.. list-table::
   :header-rows: 1

   * - Instance
     - Between
     - Value
   * - xpnpp, xpnpn, xpnpr
     - SP, SN, REP to ARRAYSUB
     - sub_pnp, collector straight to the node
   * - xwellsub
     - WELL to ARRAYSUB
     - the kit's ddnwpsub at 256.16 um2 and 184.92 um (see below)
   * - rspread
     - ARRAYSUB to ARRAYTAP
     - 1.181 kohm, a plain resistor
   * - xtapmid, xtapring
     - ARRAYTAP to VSS
     - the kit's ptap1, 9.68 and 2.76 ohm by its tie formula

sub_pnp lost its own 50 ohm (rsub). The shared return carries the spreading under every
unit, and the node is the mean potential over the feed, so nothing is left to one unit.

The kit's ngspice library has no diode of a plain n-well to the substrate. Its isolation
box has one for the outer junction of its n-type isolation to the substrate (ddnwpsub),
with area, edge and corner terms, and it stands in for WELL's n-well at the rows' area and
perimeter. Its bottom faces the same lightly doped silicon, so its area capacitance of
0.070 fF/um2 at zero bias should be close. Its sidewall of 0.47 fF/um belongs to a deeper
junction and probably overstates ours. The instance gives area and perimeter 1e4 times
too large at mf = 1e-4, which keeps the area and edge terms and drops the fixed corner
term (5.6 fF): that term's charge jumps in ngspice at half its built-in voltage of forward
bias (0.26 V at 27 C), and every transient that crossed it stopped with a time step too
small on ARRAYSUB. What remains is 0.105 pF at zero bias. The kit models this junction
for the reverse direction, and its forward current is small within the row's limit: at
0.3 V of forward bias it passes 0.47 nA at 27 C and 0.11 uA at 85 C, at 0.5 V 0.38 and
6.2 uA (hand-run DC sweep of the instance alone).

cwell, the 0.2 pF from WELL to VSS that estimated this junction in txmix_core, is gone,
since the junction now brings its own capacitance, to ARRAYSUB rather than to VSS.

Results
-------

Schematic, ctrl bench at full bleed (VCTRL 0.6 V, the mean over its last 0.5 us),
``signoff sim signoff/txmixer.toml ctrl --corner tt,ss_cold,ff_hot --samples 0`` at
beta 2, and the crossing with ``--corner ss_cold --at temp=85 --at vdd=1.08 --at
pnp_beta=10``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 85 C, 1.08 V, beta 10
   * - WELL against VSS (well_v)
     - 0.029 V
     - -0.091 V
     - 0.166 V
     - -0.003 V
   * - rise of ARRAYSUB (sub_rise_mv)
     - 421 mV
     - 457 mV
     - 490 mV
     - 713 mV
   * - WELL against ARRAYSUB (well_sub_v, row well_forward_bias, at least -0.3 V)
     - -0.393 V
     - -0.548 V
     - -0.324 V
     - -0.716 V
   * - collector current, SP / SN / REP
     - 176.9 / 176.9 / 2.3 uA
     - 192.0 / 192.0 / 1.8 uA
     - 205.2 / 205.2 / 3.7 uA
     - 375.9 / 375.9 / 4.0 uA
   * - current in the return (sub_return_ua)
     - 356.1 uA
     - 385.9 uA
     - 414.0 uA
     - 602.6 uA

well_forward_bias misses at every corner, by 24 mV at ff_hot and by 248 mV at ss_cold.
At beta 2 the junction passes well under 1 uA, so the return carries the whole collector
current and ARRAYSUB rises by its product with 1.183 kohm. At beta 10 and 85 C the
junction clamps the node: 153 uA of the 756 uA of collector current come back through
WELL's n-well, which the well buffer sinks on top of the base current. The loop's own
figures (loop error, V_mid, well_headroom, VNEG) come out as in the results table of the
README at the three corners, to its digits.

To hold -0.3 V with WELL where it is, the return could carry at most
(V_WELL + 0.3 V) / 1.183 kohm: 278 uA at tt, 177 uA at ss_cold and 394 uA at ff_hot,
against 356, 386 and 414 uA. Less bleed also lets WELL rise, so these are bounds rather
than targets. The taps cannot close it, since nearly all of the return is spreading in
the epitaxial layer. What can is less collector current at full bleed, which the gain
margin would pay for, or a structure that keeps the PNP's collector current away from
the silicon under the wells. Neither is studied here.

The whole IP still runs with the new node. conv at tt (``signoff sim
signoff/txmixer.toml conv --corner tt --samples 0``, schematic) gives a gain of
20.31 dB, isub_ma of 0.362 mA (now the current in the return) and idd_ma of 7.354 mA.
The netlist before this change, run the same way from a copy of its tree, gives
20.35 dB, 0.366 mA and 7.355 mA. The LO figure at tt fell from 54.3 to 45.6 dB, but it
is the loop's settling and not a leak, as R34 of the design review found at ss_cold.
Hand runs of the same two decks to 1.4 us, read over their last 200 ns with the same
measurement, give 77.2 dB with the new node and 65.2 dB without it (gain 20.27 and
20.29 dB). The junction's capacitance ties WELL to ARRAYSUB, whose potential follows the
collector current, and that changes how the loop settles: with the junction left out the
800 ns figure is 54.5 dB, and with cwell kept beside the junction 45.9 dB (hand-edited
copies of the tree, same command).

stab (``signoff sim signoff/txmixer.toml stab --corner tt,ss_cold,ff_hot --samples 0``,
run as tt and then the other two) gives phase margins of 54.7 and 63.3 degrees at tt,
60.3 and 60.5 at ss_cold and 49.1 and 62.8 at ff_hot for VCTRL 0.2 and 0.6 V, against
54.0 and 63.1, 60.9 and 60.2, and 48.7 and 63.0 in the README. The junction bench at tt
reads as in the junction note.

Not run with the new node: the lo_leakage samples, range, tempco, p1db, function,
startup, s22, rail, conv at ss_cold and ff_hot, ctrl at beta 10 at the three sign-off
corners, stab at the hot low-supply crossing, and the corner crossings.
