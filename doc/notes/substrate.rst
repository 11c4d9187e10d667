Substrate under the bleed array
===============================

Every forward bleed junction is also the emitter of a vertical PNP whose collector is the
p-type silicon right under WELL's n-well. At full bleed these PNPs put 0.27 to 0.56 mA
into it at beta 2 and up to 0.81 mA at beta 10 (ctrl, schematic, Results below). The
taps planned below take that current back to VSS. The netlist carries the silicon under
the array as one node, ARRAYSUB: the PNPs' collectors feed it, WELL's n-well junction
sits on it, and it returns to VSS through the resistance that the tap plan gives. The
project row well_forward_bias reads WELL against ARRAYSUB.

Array and taps
--------------

The array holds 14 bleed units, 6 on SP, 6 on SN and 2 on REP. Each unit is the kit's
Magic generator's sg13_lv_pmos at w = 20 um, l = 0.13 um and four fingers, drawn without
a guard ring of its own. That gives an Activ of 5.00 um along the fingers by 2.34 um
across, a poly end cap of 0.18 um at one end and gate contacts reaching 0.37 um past the
Activ at the other.

Each unit sits in an n-well island of its own, 6.18 um along the fingers by 2.96 um
across, with one n+ tie of WELL across the island at the unit's end-cap end. The 14
islands stand in two rows of seven, 2 um apart in both directions. A p+ mesh fills the
space between the islands and joins a p+ ring around them, and an n-well guard at VDD
closes around the ring. Every unit faces the same way, in a common-centroid order (A on
SP, B on SN, R on REP):

::

    guard (VDD), p+ ring, p+ mesh between all islands
    row 1    A  B  A  R  B  A  B
    row 2    B  A  B  R  A  B  A

.. list-table:: Dimensions of the plan in um, with the rule that sets each
   :header-rows: 1

   * - Feature
     - Size or space
     - Rule
   * - n-well enclosure of the unit's p+ Activ, sides and gate-contact end
     - 0.31
     - NW.c
   * - n+ tie of WELL, one an island
     - 0.30 by 2.48 of Activ, 0.24 inside the well
     - NW.e
   * - tie to unit Activ, end-cap end
     - 0.33
     - pSD.i (0.30) and pSD.d1 (0.03)
   * - WELL's n-well, each island
     - 6.18 by 2.96
     - 0.31, unit 5.00, 0.33, tie 0.30, 0.24
   * - n-well to n-well, along and across the rows
     - 2.00
     - NW.b (0.62)
   * - p+ mesh between the islands
     - 1.52 wide, 0.24 from each well
     - NW.f
   * - p+ ring
     - 1.32 wide, 0.24 from the wells, opening 55.74 by 8.40
     - NW.f
   * - n-well guard at VDD
     - 1.00 wide with a 0.30 n+ tie along it, 0.24 outside the ring
     - NW.b1 (1.80 to WELL's n-well), NW.f
   * - outline over the guard
     - 60.86 by 13.52 (823 um2)
     -

At the gate-contact end the gate contacts reach 0.06 um past the island's edge, over the
p-type field, and keep 0.18 um from the mesh's Activ (Gat.d asks for 0.07).

The rules are those of the kit's layout rules (SG13G2 Layout Rules, sections 5.1 NWell,
5.8 GatPoly, 5.10 pSD and 7.2 Latch-up Guidelines). The ring's width fills the space that
NW.b1 leaves between WELL's n-well and the guard. The mesh and the ring carry a contact at
every minimum pitch and join in Metal1, and they reach the IP's VSS pin on a Metal2 line
of their own that carries no other current of the core. That line must stay below 5 ohm,
under half a percent of the return.

The kit's latch-up rules ask for an n-well tie within 20 um of any p+ in an n-well (LU.a)
and a substrate tie within 20 um of any n+ in the p-well (LU.b), and limit how far a tie's
Activ may reach past its contacts (LU.c to LU.d1). The plan keeps every emitter within
5.4 um of a tie of WELL and has no n+ in the p-well. The double guard rings of section 7.2.1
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
The mesh and ring together (323.77 um2, 421.64 um of edge around the 14 islands and the
outside) give 1.31 ohm.

Spreading across one row. Across a long row, the well bottom is a window of width
W = 2.96 um in a plane at the taps' potential, fed over its middle a = 2.34 um by the
emitters, with 20 ohm cm below it. The map w = arcsin(2z/W), with z measured from the
window's centre, turns that half-plane into a half-strip with grounded sides, where a line
source has an elementary potential. The mean potential over the feed gives, per unit
length of one row,

::

    R L = (rho / pi) F,    F = < ln | cos((u + v)/2) / sin((u - v)/2) | >

where u = arcsin(2x/W) and v = arcsin(2y/W), averaged over x and y spread evenly across
the feed. For a/W = 0.79 the average is F = 1.606, so R L = 102 kohm um. F depends on
a/W alone. It falls toward 1.25 as the feed fills the window, but NW.c holds the window
0.62 um wider than the unit, so F and with it the spreading per um of fed row are fixed
by the unit. Rows across the fingers (a = 5.00 um in a well 5.62 um wide, F = 1.42) lose
more in fed length than they gain in F. The tie formula charges 1 kohm um for each um of
tap edge (its 9.8e-4 ohm m), while spreading in 20 ohm cm costs rho/pi = 64 kohm um times
F, so more or wider taps cannot buy much either.

Spreading of the whole array. The first plan put the units end to end in two continuous
rows of 43.27 um, 0.78 um apart, and charged them rho F / (pi N L) = 1.181 kohm, as if
each row were fed along its whole length and saw no neighbour. The array was therefore
solved as a whole, with the same model: the surface outside the n-wells at the taps'
potential, no current through a well bottom except over the units' Activ, which feeds it
evenly, and 20 ohm cm below. The surface is cut into cells 0.2 um by 0.12 um near the
wells, growing to 2 um at 12 um beyond them, and the current of each cell outside the
wells is solved so that its potential is zero (a boundary-element solution with the
half-space's point-source potential rho I / (2 pi r)). R_spread is the mean potential over
the feed per ampere. Cells of 0.3 um by 0.2 um to 8 um give 1 to 1.5 % more, and a single
row of 43.27 um fed along its whole length gives 2.33 kohm against the 2.36 kohm of the
formula above (hand calculation in numpy, not part of the repository).

.. list-table:: Spreading of 14 units into 20 ohm cm
   :header-rows: 1

   * - Arrangement
     - R_spread
     - Outline over the guard
   * - First plan: 2 continuous rows of 7, 0.78 um apart, ties between the units
     - 1.417 kohm
     - 48.87 by 12.30 um (601 um2)
   * - Islands, 2 rows of 7, 0.78 um apart
     - 1.279 kohm
     - 53.54 by 12.30 um (659 um2)
   * - Islands, 2 rows of 7, 2 um apart (this plan)
     - 1.205 kohm
     - 60.86 by 13.52 um (823 um2)
   * - Islands, 1 row of 14, 0.78 um apart
     - 1.193 kohm
     - 102.26 by 8.56 um (875 um2)
   * - Islands, 1 row of 14, 5 um apart
     - 1.161 kohm
     - 157.12 by 8.56 um (1345 um2)
   * - 14 islands out of each other's reach (one island alone, 16.13 kohm, over 14)
     - 1.152 kohm
     -

The first plan is 20 % worse than its formula: its two rows, 0.78 um apart, share the
silicon below and raise each other's potential, and the ties leave a sixth of each row
unfed. Islands add their ends as return edge and take the neighbours out of reach, but the
gain ends at 1.15 kohm, the figure for 14 units that do not see one another. No
arrangement of these units returns their collector current through much less, because
the spreading of each unit is set by its own width and length against the window that
NW.c leaves. The plan takes the islands 2 um apart in the first plan's order, 15 %
below the first plan solved the same way for 222 um2 more (37 %). One row of 14 at
0.78 um would give 1 % less for 52 um2 more, at the cost of the two-row common centroid.

The return is therefore 1.206 kohm, nearly all of it the epitaxial layer, which is 2 %
above the figure the netlist held for the first plan and 15 % below that plan's own
spreading.

The estimate leaves out, with the sign of each error:

* the bulk below 3.75 um, at 50 rather than 20 ohm cm (raises it);
* a p-well beside the wells that conducts less than the taps assume, so that the current
  also climbs the well's depth through the epitaxial layer (raises it);
* collection at the n-well's sidewall under the trench, which lands in the p-type silicon
  beside the well directly (lowers it);
* the substrate's rise in resistivity with temperature, for which the kit gives no
  coefficient, so the netlist keeps the 27 C value and the hot figures are optimistic;
* the feed spread evenly over each unit's Activ, where the p+ strips between the gates
  carry it (raises it a little).

Netlist
-------

The return sits in cells/txmix.sp beside the PNPs, outside the drawn core, and
benches/stab.sp, benches/biasstart.sp and benches/gmsweep.sp repeat it where they wire
the blocks by hand.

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
     - the kit's ddnwpsub at 256.10 um2 and 255.92 um (see below)
   * - rspread
     - ARRAYSUB to ARRAYTAP
     - 1.205 kohm, a plain resistor
   * - xtaps
     - ARRAYTAP to VSS
     - the kit's ptap1, 1.31 ohm by its tie formula

sub_pnp lost its own 50 ohm (rsub). The shared return carries the spreading under every
unit, and the node is the mean potential over the feed, so nothing is left to one unit.

The kit's ngspice library has no diode of a plain n-well to the substrate. Its isolation
box has one for the outer junction of its n-type isolation to the substrate (ddnwpsub),
with area, edge and corner terms, and it stands in for WELL's n-well at the islands' area
and perimeter. Its bottom faces the same lightly doped silicon, so its area capacitance of
0.070 fF/um2 at zero bias should be close. Its sidewall of 0.47 fF/um belongs to a deeper
junction and probably overstates ours. The instance gives area and perimeter 1e4 times
too large at mf = 1e-4, which keeps the area and edge terms and drops the fixed corner
term (5.6 fF): that term's charge jumps in ngspice at half its built-in voltage of forward
bias (0.26 V at 27 C), and every transient that crossed it stopped with a time step too
small on ARRAYSUB. What remains is 0.139 pF at zero bias, against 0.105 pF for the first
plan's two rows, whose perimeter was 185 um rather than 256 um. The kit models this
junction for the reverse direction, and its forward current is small within the row's
limit: at 0.3 V of forward bias it passes 0.61 nA at 27 C and 0.14 uA at 85 C, at 0.5 V
0.48 and 7.7 uA (hand-run DC sweep and AC run of the instance alone, tt).

cwell, the 0.2 pF from WELL to VSS that estimated this junction in txmix_core, is gone,
since the junction now brings its own capacitance, to ARRAYSUB rather than to VSS.

Results
-------

Schematic, ctrl bench at full bleed (VCTRL 0.6 V, the mean over its last 0.5 us), with
the island plan's return and sub_pnp's collector from the kit's ideal junction current
(junction note): ``signoff sim signoff/txmixer.toml ctrl --corner tt,ss_cold,ff_hot
--samples 0 -j 2`` at beta 2, and ``--corner ss_cold --at temp=85 --at vdd=1.08 --at
pnp_beta=10``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss, 85 C, 1.08 V, beta 10
   * - WELL against VSS (well_v)
     - 0.026 V
     - -0.079 V
     - 0.147 V
     - -0.013 V
   * - rise of ARRAYSUB (sub_rise_mv)
     - 452 mV
     - 322 mV
     - 667 mV
     - 712 mV
   * - WELL against ARRAYSUB (well_sub_v, row well_forward_bias, at least -0.3 V)
     - -0.426 V
     - -0.401 V
     - -0.520 V
     - -0.725 V
   * - collector current, SP / SN / REP
     - 186.1 / 186.1 / 2.2 uA
     - 132.8 / 132.8 / 1.5 uA
     - 280.2 / 280.2 / 3.4 uA
     - 406.0 / 406.0 / 3.4 uA
   * - current in the return (sub_return_ua)
     - 374.4 uA
     - 267.0 uA
     - 553.1 uA
     - 589.9 uA

well_forward_bias misses at every corner, by 101 mV at ss_cold and by 220 mV at
ff_hot. At tt and ss_cold the n-well junction passes well under 1 uA and the return
carries the whole collector current. At ff_hot 11 uA of it, and at the beta 10 crossing
225 uA, come back through WELL's n-well, which clamps ARRAYSUB and which the well buffer
sinks on top of the base current. The same command also ran the rows' crossing at
85 C and 1.08 V at each corner, beta 2, where well_sub_v reads -0.608, -0.578 and
-0.646 V. The loop's rows hold at beta 2: loop error 0.38, 0.57 and 0.72 mV, V_mid
0.3993, 0.3937 and 0.3960 V, well_headroom 0.226, 0.120 and 0.342 V, and at the slow hot
crossing 1.49 mV and 0.156 V. At the beta 10 crossing, which no row judges, the loop
error at the top reads 2.14 mV, V_mid 0.381 V (the V_mid shift with beta that
signoff/pending lists) and well_headroom 0.173 V.

The two changes pull apart. The same bench on the present circuit before either (a copy
of the tree at 38491bd, the first plan's 1.183 kohm and the two-copy sub_pnp), with the
ideal collector law alone, and with both:

.. list-table:: well_sub_v and the current in the return, beta 2
   :header-rows: 1

   * - Circuit
     - tt
     - ss_cold
     - ff_hot
     - ss, 85 C, 1.08 V
   * - 38491bd
     - -0.398 V, 360 uA
     - -0.394 V, 267 uA
     - -0.421 V, 489 uA
     - -0.503 V, 403 uA
   * - ideal collector law, first plan's return
     - -0.417 V, 374 uA
     - -0.395 V, 267 uA
     - -0.511 V, 557 uA
     - -0.576 V, 454 uA
   * - ideal collector law and island plan
     - -0.426 V, 374 uA
     - -0.401 V, 267 uA
     - -0.520 V, 553 uA
     - -0.578 V, 447 uA

At the beta 10 crossing 38491bd reads -0.595 V with 270 uA of collector current a side
against the 406 uA above, and a loop error of 0.38 mV against 2.14 mV. The ideal
collector law raises the full-bleed current when hot. The replica's two units run at low
density, where most of the kit's current is recombination, and the earlier sub_pnp
multiplied that by beta as well; without it the replica needs more V_EB for its current,
and the main units, a fixed shift above it and far denser, carry more. The island plan
itself changes the figures by the 2 % of its higher return against the netlist's former
figure. The first plan's return as solved above, 1.419 kohm, would have lifted ARRAYSUB
by a further 0.09 V at tt and 0.13 V at ff_hot (the difference times the current in the
return).

The return cannot close the row. To hold -0.3 V with WELL where it is, the 1.206 kohm
return could carry at most 270 uA at tt, 183 uA at ss_cold and 371 uA at ff_hot, against
374, 267 and 564 uA of collector current, about two thirds of today's. Less bleed also
lets WELL rise, so these are bounds rather than targets. What a third attempt needs is
that much less collector current at full bleed, a cut of the bleed at maximum control
that the gain margin (20.6 dB against 8 dB at tt) would pay for, or a WELL that sits
higher at full bleed when cold. A structure that keeps the collector current from the
silicon under the wells (an n+ buried layer under the array) would change the PNP
itself, whose beta the specification sweeps from 2 to 10, so it is a question for the
specification rather than for this row.

conv at tt with both changes (``signoff sim signoff/txmixer.toml conv --corner tt
--samples 0 -j 2``, schematic) gives a gain of 20.61 dB, isub_ma of 0.381 mA, idd_ma of
7.473 mA, an LO rejection of 57.8 dB and 2 x LO at +1.1 dBc.

gmsweep with the island plan's return (``signoff sim benches/sweep.toml gmsweep --corner
tt,ss_cold,ff_hot --samples 0 -j 2 --at pnp_beta=2,10``) reads the same deviations and
ranges, to 0.01 dB, as with the first plan's (design note "Gain curve against a straight
dB line"), and biasstart at tt starts in 0.356 us. Not run with these changes: stab,
startup, rail, range, tempco, p1db, function, s22, the lo_leakage samples, conv at
ss_cold and ff_hot, biasstart at ss_cold and ff_hot, ctrl at beta 10 at the three
sign-off corners, and the corner crossings.

With the rebuilt control cell
-----------------------------

The third attempt is the cut of the collector current that the section above asks for,
made in the control cell rather than here: the second attempt at a straighter gain
curve (design note "Gain curve against a straight dB line", section "Second attempt")
narrows the span onto the straight part of the curve, and with it the V_EB at maximum
control. The return and the island plan are as above. ctrl at full bleed, beta 2,
schematic, circuit of 1d5f2c8 (``signoff sim signoff/txmixer.toml ctrl --corner
tt,ff_hot --samples 0`` and ``--corner ss_cold``; each call also ran the rows' crossing at
85 C and 1.08 V at its corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - WELL against ARRAYSUB (well_sub_v, at least -0.3 V)
     - -0.208 V
     - -0.294 V
     - -0.135 V
   * - rise of ARRAYSUB
     - 256 mV
     - 225 mV
     - 317 mV
   * - current in the return
     - 212 uA
     - 187 uA
     - 263 uA
   * - loop error at the span's ends (veb_err_mv)
     - 0.20 mV
     - 0.55 mV
     - 0.41 mV
   * - V_mid
     - 0.3993 V
     - 0.3937 V
     - 0.3960 V

well_forward_bias is met at the three corners, at ss_cold by 6 mV only. At 85 C and
1.08 V, which the row does not judge, well_sub_v reads -0.402, -0.382 and -0.422 V at
tt, ss and ff, with 310, 305 and 317 uA in the return; the n-well junction there is
forward-biased by more than the row allows, and signoff/pending lists it beside the
crossings. The same bench on the cell of cc51a9a, with R_ls 3 % higher, read -0.314 V at ss_cold,
so the last cut of S is what meets the row there.

When the node went in
---------------------

The first plan's node, run on the circuit of 977e417 with the two-copy sub_pnp, read
well_sub_v of -0.393, -0.548 and -0.324 V at tt, ss_cold and ff_hot, with 356, 386 and
414 uA in the return.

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

Not run then with the new node: the lo_leakage samples, range, tempco, p1db, function,
startup, s22, rail, conv at ss_cold and ff_hot, ctrl at beta 10 at the three sign-off
corners, stab at the hot low-supply crossing, and the corner crossings.
