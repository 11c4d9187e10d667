Gain curve against a straight dB line
=====================================

The specification asks the conversion gain to follow a straight dB line within 1.5 dB
over the control span of 0.2 to 0.6 V. Its row, gain_linearity, reads the model, which is
not built yet. The model can only be as straight as the transistors it stands for, so we
check the curve on the whole IP at transistor level at nine control points, outside CI,
with ``make sweep``. The target is meant to be run again on each new cut, and each run's
results go in a section of their own under Results.

How the sweep works
-------------------

Each run is the conv stimulus at one control point. The baseband is a 5 MHz tone at
-30 dBm available from 50 ohm, the LO is 900 MHz at 0 dBm from 50 ohm and starts at
300 ns, RFOUT drives 50 ohm, and VCTRL comes from 1 kohm. The deck is benches/sweep.sp,
set to its control point by ``--at vctrl``. Its configuration, benches/sweep.toml, takes
in the sign-off configuration whole and adds the bench. It sits outside signoff/, so CI
never runs it. The step is bounded at 25 ps, because at 0.2 V the wanted sideband leaves
the driver some 47 dB below 2 x LO and a coarser step does not resolve it (design note on
CI time, section "The weak tone at the bottom of the span").

The bench's post script (``python3 -m txmix.measure sweep``) reads the output in two
coherent 200 ns windows (180 LO periods, one baseband period) ending at 1.2 and 1.4 us.
Every figure but the change comes from the last window:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - wanted sideband (905 MHz) over the available input power
   * - image_db
     - wanted sideband over the image sideband (895 MHz), as conv prints it
   * - lo2_dbc
     - 2 x LO (1800 MHz) over the wanted sideband, as conv now prints it too
   * - drift_db
     - gain in the last window less the gain in the window before
   * - well_drift_mv
     - change of WELL's mean from the first window to the last
   * - time_points
     - accepted time points of the run

The run stops at 1.4 us because of ss_cold, where the loop settles slowest. There conv's
reading at maximum control, in 200 ns windows ending at 0.8, 1.0, 1.2 and 1.4 us, gave
20.25, 20.22, 20.38 and 20.41 dB (design review, R34). The gain rose by 0.16 dB from the
window ending at 1.0 us to the one ending at 1.2 us and by 0.03 dB after that, so a
shorter run would read ss_cold while it still moves. At tt a stop at 0.8 us would do (see the tt results). drift_db
and well_drift_mv show in every run how far it had settled.

``make sweep`` runs four cases, each at PNP beta 2 and 10, 72 runs in all:

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors, supply, temperature, passives
     - Run as
   * - tt
     - tt, 1.2 V, 27 C, typical
     - sign-off corner tt
   * - ss_cold
     - ss, 1.08 V, -40 C, wcs
     - sign-off corner ss_cold
   * - ff_hot
     - ff, 1.32 V, 85 C, bcs
     - sign-off corner ff_hot
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - ff_hot with ``--at vdd=1.08``

Each case is one ``signoff sim`` call with its own log in build/sweep/logs. SWEEP_CASES
and SWEEP_BETAS narrow the sweep (``make sweep SWEEP_CASES=tt SWEEP_BETAS=2``), and
SWEEP_JOBS sets the simulations at once (2 unless given). txmix/sweep.py then reads each
run's figures from the logs, checks the corner line of each run's deck, and fits each
curve. It writes build/sweep/summary.csv, with one row for each figure of a run or a
curve, and fails if any run is missing or void, lacks a figure, or ran at other
conditions.

The best straight line is the line of least worst deviation (a Chebyshev or minimax
fit). For a given slope the best offset puts the line midway between the largest and the
smallest residual, and the worst deviation is half their spread. That spread is convex
and piecewise linear in the slope, with its corners where two points have equal
residuals, so its least value lies at the slope through some pair of points, and
txmix/sweep.py tries every pair. Two examples give a feel for the figure. A straight curve
with one point raised by 1 dB deviates by 0.5 dB, because the line moves up by half the
bend. An S shaped like x^3 over -1 to 1 (control 0.2 to 0.6 V) deviates by a quarter of
its size, at -1, -1/2, 1/2 and 1. At least three points always sit
at the worst deviation with alternating signs, so the figure names no single control
point. The range is the gain at 0.6 V less the gain at 0.2 V. The image sideband's own
curve (gain less image_db) gets the same fit.

A run made about 73000 time points and took 11 to 15 minutes of one thread at tt, with
the machine running six to eight simulations at once. The whole sweep therefore costs
about 17 hours of one thread, about 9 hours at two jobs.

Results
-------

tt, beta 2, circuit of 318ced5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep SWEEP_CASES=tt SWEEP_BETAS=2 SWEEP_JOBS=2`` with the bench of ff6322c on the
circuit of 318ced5, schematic, nominal devices, PNP beta 2. All nine runs gave every
figure. The 2 x LO power is the gain less 30 dB plus lo2_dbc.

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - Gain (dB)
     - Off the line (dB)
     - Window change (dB)
     - Wanted over image (dB)
     - 2 x LO (dBc)
     - 2 x LO (dBm)
   * - 0.20
     - -23.73
     - +1.74
     - -0.43
     - -2.1
     - 46.4
     - -7.4
   * - 0.25
     - -20.68
     - -0.80
     - -0.32
     - -1.0
     - 43.3
     - -7.4
   * - 0.30
     - -16.03
     - -1.74
     - -0.26
     - 0.1
     - 38.7
     - -7.4
   * - 0.35
     - -10.44
     - -1.74
     - -0.20
     - 0.3
     - 33.1
     - -7.4
   * - 0.40
     - -4.03
     - -0.92
     - -0.06
     - 0.4
     - 26.7
     - -7.4
   * - 0.45
     - 2.64
     - +0.16
     - -0.02
     - 0.4
     - 20.0
     - -7.4
   * - 0.50
     - 9.24
     - +1.17
     - -0.01
     - 0.4
     - 13.3
     - -7.4
   * - 0.55
     - 15.41
     - +1.74
     - -0.01
     - 0.4
     - 7.0
     - -7.6
   * - 0.60
     - 20.30
     - +1.05
     - 0.00
     - 0.4
     - 1.5
     - -8.2

The curve deviates from its best line by 1.74 dB, against the specification's 1.5 dB.
The range is 44.03 dB and the line's slope 11.18 dB per 0.1 V. The image sideband's
curve deviates by 2.49 dB. WELL moved by 0.14 mV or less between the two windows.

The curve is the S of the design review (R35). The gain rises by 7.7, 12.0, 13.3 and
11.1 dB over the four 0.1 V steps, so the bottom flattens toward the floor and the top
compresses as the bleed approaches the input pair's transconductance. The same five
points that the review read (0.2 to 0.6 V in 0.1 V steps) give 1.66 dB from these runs,
so the four points between them add 0.09 dB here. The cause and the proposed fixes are
the review's (a lower floor at the hot end, or the current-ratio control, and then the
span mapped onto the straight part). The miss stands under gain_linearity in
signoff/pending.

Below 0.3 V the image sideband is stronger than the wanted one, by 2.1 dB at 0.2 V, and
2 x LO stays near -7.4 dBm at every control point, 46 dB above the wanted sideband at
the bottom of the span and 1.5 dB above it at the top. conv itself now prints 2 x LO against the
wanted sideband as lo2_dbc, which no row reads. At tt, beta 2 (``signoff sim
signoff/txmixer.toml conv --corner tt --samples 0 --at pnp_beta=2``, same circuit,
schematic) it gave 1.44 dBc, with a gain of 20.354 dB and the image 0.36 dB below the
wanted sideband, in conv's window ending at 0.8 us.

The window. The same records, read again with the same reading in 200 ns windows ending
at 0.6 to 1.4 us, give these worst deviations:

.. list-table::
   :header-rows: 1

   * - Window ending at
     - Worst deviation (dB)
     - Range (dB)
   * - 0.6 us (conv's window)
     - 1.65
     - 43.87
   * - 0.8 us
     - 1.74
     - 44.37
   * - 1.0 us
     - 1.76
     - 44.18
   * - 1.2 us
     - 1.77
     - 43.59
   * - 1.4 us (the reading)
     - 1.74
     - 44.03
   * - mean of the windows ending 1.0, 1.2 and 1.4 us
     - 1.76
     - 43.93

From 0.8 us on the deviation holds within 0.03 dB, and conv's own window reads it 0.1 dB
low. The window change of 0.2 to 0.4 dB below 0.4 V is not settling. WELL moves by
0.06 mV there, the windows ending at 1.0 and 1.4 us agree within 0.25 dB at 0.2 and
0.25 V and within 0.13 dB from 0.3 V up, and it is the window ending at 1.2 us that
reads 0.2 to 0.5 dB above their mean at 0.2 to 0.35 V. That is the integration error of the weak
tone that the design note on CI time describes. It falls at the same window in every
run, because all nine share the LO's and the pump's timing, and it moves the deviation
by 0.03 dB or less.

Where the bends come from
-------------------------

The transient sweep costs minutes a point, so the bends were taken apart with its
small-signal companion, the bench gmsweep in benches/sweep.toml (``signoff sim
benches/sweep.toml gmsweep --corner tt --samples 0``, a few seconds a corner). It holds the
rail's VNEG at its set point and the LO static (LOP at -0.3 V, LON at +1.0 V), so that the
quad passes each pair drain to one output, takes an operating point at each of the nine
control points, and reads the transconductance at 1 kHz and 5 MHz as the AC current into
OUTP less OUTN per volt of BBP less BBN. It also prints the level shift Y - REP and the
loop error. ``python3 -m txmix.gmsweep FOLDER`` fits each curve like the transient sweep.
On the circuit of 318ced5 its steps per 0.1 V were 6.8, 12.1, 13.3 and 10.9 dB at tt and
5.8, 8.8, 11.4 and 10.8 dB at ff_hot, against 7.7, 12.0, 13.3 and 11.1 dB and 5.6, 8.8,
11.4 and 11.1 dB from the transients, so the rest of the chain adds little bend, and
gmsweep reads the deviation a little high (2.07 dB at tt against 1.74 dB).

Exploratory runs of the same deck with the ctrl cell's sizes as parameters (schematic,
circuit of 318ced5 with the substrate node of the design note on the substrate return
left out) split the S into these causes:

* The V-to-I compressed at both ends. The half span took 60 % of a 5.5 uA tail, so the
  shift's step per 0.05 V fell from 21.1 mV in the middle to 18.7 mV at the ends at tt.
  At ss_cold the tail under xva left saturation at VCTRL 0.6 V, its drain 63 mV below
  the 1.08 V supply, and the shift ran away instead (14.5, 18.7 and 30.8 mV on the last
  steps).
* The shift was not PTAT. Its span over the control span divided by V_T was 6.45, 6.10
  and 5.77 at -40, 27 and 85 C (tt), because rsil's 3100 ppm/K falls short of 1/T and the
  V-to-I's 2/gm moves with temperature. With the resistor corners the junctions spanned
  62 dB at ss_cold and 44 dB at ff_hot, so no one S and V_mid could serve both.
* When hot the kit's junction runs at an ideality of 1.3 to 1.56 at the bottom of the
  span, which lowers the slope there (ff_hot).
* At the top the bleed takes a large share of I1 from the input pair, so gm1 falls as
  G_j rises.
* At the bottom G_j (about 21 uS at tt) meets the source node's floor (about 5.6 uS and
  0.9 pF, 28 uS at 5 MHz).
* At beta 10 a fault of the bench model bent the bottom further. sub_pnp multiplied the
  whole current of its sense copy by beta, the displacement current of the copy's
  depletion charge included, which put beta times the unit count times a unit's junction
  capacitance on each source node, about 1.4 pF a side at beta 10 and 0.2 pF at beta 2. A
  substrate PNP multiplies only the current that the emitter injects; its transit time
  (about 0.4 ns across a 1 um n-well base) adds some 14 fF at the bottom of the span. At
  ss_cold with beta 10 the bottom read 3.8 dB high at 5 MHz and the deviation rose from
  1.78 to 2.45 dB. The next version took the difference of two sense copies, one at
  V_EB and one 6 V_T below it, which cancelled 76 to 89 % of the displacement current
  but still multiplied the kit's recombination current, about two thirds of the kit's
  junction current at the bottom of the span at 85 C (design review W9). sub_pnp now
  has no sense copy. Its collector is beta times the kit's ideal junction current alone,
  a law of V_EB and temperature written from the kit's junction parameters (junction
  note), which the junction bench reads within 2.2e-5 % of beta times the kit's ideal
  current at -40, 27 and 85 C.

gmsweep before and after that change (schematic, ``signoff sim benches/sweep.toml gmsweep
--corner tt,ss_cold,ff_hot --samples 0 -j 2 --at pnp_beta=2,10``, on the circuit of
38491bd with the two-copy sub_pnp and with the ideal law), worst deviation from the
minimax line and range:

.. list-table::
   :header-rows: 1

   * - Case
     - Two-copy sub_pnp, beta 2 / 10
     - Ideal law, beta 2 / 10
   * - tt
     - 1.75 / 1.72 dB, 43.6 / 42.6 dB
     - 1.69 / 1.43 dB, 44.3 / 44.7 dB
   * - ss_cold
     - 2.85 / 2.77 dB, 43.8 / 43.5 dB
     - 2.82 / 2.60 dB, 44.0 / 44.3 dB
   * - ff_hot
     - 1.68 / 1.76 dB, 36.7 / 35.3 dB
     - 1.47 / 1.23 dB, 38.2 / 38.4 dB

Gm at 5 MHz at the bottom of the span falls by 0.2 to 0.6 dB at beta 2 and by 0.8 to
1.4 dB at beta 10, and at the top it rises by up to 2.0 dB (ff_hot, beta 10), which we
read as less collector current taking less of I1 from the input pair. At 1 kHz the
bottom falls by about 1 dB at tt and ff_hot with beta 10 (the recombination no longer
multiplied) but by 0.04 dB at ss_cold, where the 0.75 dB at 5 MHz is the displacement
current that the two copies left. The steps per
0.05 V at ff_hot, beta 10 span 2.6 to 5.6 dB before and 3.4 to 5.9 dB after. ss_cold
barely moves, since the junctions there are ideal to 99 % and more, so its 2.8 dB
deviation is not the bench model's.

First attempt at a straighter curve
-----------------------------------

The control law was kept and the V-to-I and the shift rebuilt in txmix_ctrl:

* R_in raised to about 77 kohm (197 um of rppd and 8 um of rhigh in series), so the half
  span takes about 40 % of a tail, and the rhigh fifth gives R_in a negative temperature
  coefficient, which makes R_ls / (R_in + 2/gm) follow T;
* the input devices four times wider (160 um, L 1 um), each in its own n-well on its
  source, which lowers V_SG by about 0.1 V;
* the tails, the shift node's source and the replica's source on one weak-inversion
  mirror at L = 4 um, with the shift node's source 5.5 % above a tail, so the junctions
  at V_mid run about 12 mV above the replica and the span sits on the straight part;
* xrls raised to 2590 um of rsil.

gmsweep on that cell, with the substrate node and the two-copy sub_pnp in place
(schematic, worst deviation from the minimax line and range):

.. list-table::
   :header-rows: 1

   * - Case
     - Cell of 318ced5, beta 2 / 10
     - First attempt, beta 2 / 10
   * - tt
     - 1.91 / 1.88 dB, 43.9 / 42.9 dB
     - 0.75 / 0.79 dB, 41.4 / 40.4 dB
   * - ss_cold
     - 2.77 / 2.65 dB, 45.2 / 44.6 dB
     - 1.07 / 1.01 dB, 41.5 / 41.3 dB
   * - ff_hot
     - 1.96 / 2.04 dB, 37.0 / 35.5 dB
     - 1.21 / 1.30 dB, 34.5 / 33.3 dB
   * - ff, 85 C, 1.08 V
     - 1.99 / 2.06 dB, 36.6 / 35.2 dB
     - 1.17 / 1.28 dB, 33.4 / 32.4 dB
   * - ss, 85 C, 1.08 V
     - not run
     - 0.83 / 0.89 dB, 38.0 / 36.1 dB

It was not kept. stab on that cell (``signoff sim signoff/txmixer.toml ctrl stab --corner
tt,ss_cold,ff_hot``) gave a phase margin at VCTRL 0.2 V of 37.0, 42.9 and 34.3 degrees
at tt, ss_cold and ff_hot, against the 45 degrees of ctrl_stability, with the crossover
near 8.6 MHz. At 0.6 V it gave 49.3 and 52.8 degrees at tt and ss_cold, and at ff_hot the
run stopped with a time step too small in the buffer p-well's isolation diode. The loop
error (0.44, 0.50 and 0.87 mV) and V_mid held. The likely cause, not yet shown by a run,
is the drain capacitance of the wide weak-inversion sources on Y and REP: about 0.2 pF
on Y behind the 41 kohm of xrls and 0.3 pF on REP, two poles near 15 MHz. A capacitor
across xrls, or narrow sources for Y and REP on a mirror of their own, is the next thing
to try, with stab at every corner before the transient sweep. The first attempt's cell is the patch gain_line_attempt1.patch beside this note, against
cells/txmix_ctrl.sp of 318ced5 (before the rail's feed took its own tails), so that its runs can be made again.

With the rail's feed of the design note on the negative rail merged (its V-to-I tails in
weak inversion on their own PTAT input), gmsweep at beta 2 reads 1.75 dB at tt, 2.85 dB
at ss_cold and 1.68 dB at ff_hot, with ranges of 43.6, 43.8 and 36.7 dB (commit 38d93bb).

A review of the first attempt by a reviewer who had no part in it (W6 to W13 of the
design review) confirmed the phase margin miss with its cause, the drain capacitance on
Y and REP behind the larger xrls, and found more. At ss, 85 C, 1.08 V, which the table
leaves out, the first attempt deviates by 1.76 and 1.80 dB. Most of the offset comes from
the NMOS Early effect in the V-to-I's mirrors rather than from xpty. And the bottom of
the span when hot is bent largely by the bench model, because about half of the kit's
junction current there is depletion-region recombination, which a PNP does not collect
but sub_pnp multiplied by beta. The next attempt takes those first; sub_pnp's part is
done (above).

The deviation that gmsweep reads for the first attempt is 1.30 dB at worst, within the
specification's 1.5 dB but short of the 1.0 dB aimed at, because the hot corners keep
the bend that the junction's ideality puts at the bottom of the span.

Second attempt: the cell as built
---------------------------------

The control law is the same (the replica sits S (VCTRL - V_mid) T/T0 below the source
nodes' midpoint). txmix_ctrl was rebuilt against the review's findings W6, W8 and the
first attempt's lessons, with sub_pnp's ideal collector law (W9) in place:

* Tails, the shift node's source and the replica's source all on the tails' own
  weak-inversion PTAT mirror (IPTV, L = 4 um). On the constant-gm mirror the shift
  node's source left 8 to 60 mV of offset between tt, ss_cold and ff_hot (gmsweep).
* R_in about 190 kohm (492 um of rppd and 21.2 um of rhigh, a third of R_in in rhigh)
  against 2/gm of about 12 kohm, so the half span takes 18 % of a 5.5 uA tail. The
  shift's step per 0.05 V now grows by 5 % over the span at tt and 8 % at ff_hot,
  against 13 and 45 % before; at ss_cold the last step is 18 % above the first, because
  the tail under xva keeps only 0.1 V at VCTRL 0.6 V and 1.08 V, -40 C. With a sixth of
  R_in in rhigh the shift's span in V_T units was 13 % smaller at ff_hot than at
  ss_cold; with a third it is 4 % smaller, and more rhigh overshoots at the bcs corner,
  where rhigh moves 25 % against rppd's 10 %.
* Input devices 320 um by 1 um, each in its own n-well on its source.
* NMOS mirrors in weak inversion (40 um by 4 um) with each copy cascoded from a gate
  one copy-cascode V_GS above one mirror-diode V_GS, so every copy's drain sits within
  10 to 20 mV of its diode's (W8). xva keeps 0.25 to 0.31 V of V_SD at the span's bottom.
* The centring moved from an offset of the shift node's source into the replica's
  current, 4.76 uA against 2.75 uA. An offset of 0.55 V_T at 27 C through rsil falls to
  0.44 V_T at -40 C and rises to 0.65 V_T at 85 C, which put ss_cold's span too low and
  the hot crossings' too high; a current ratio holds in V_T at every temperature.
* R_ls about 70 kohm (5005 um of rsil), S about 0.35.
* 2 pF (cap_cmim, 37 um square) across R_ls, so that Y follows REP above the buffer's
  crossover (W6). The wide sources on Y and REP put some 0.2 pF on Y.

A body-on-source input pair in the core (each side's 2400 um in an n-well on its source)
was also tried. It removed the pair's source-to-well junction from the source nodes and
brought tt from 1.85 to 1.12 dB on an early cut, or 1.52 dB with an estimate of 0.3 pF
for the new n-wells to the substrate; but it lowered SCM, and with it WELL, by 50 to
80 mV, and at ss, 85 C, 1.08 V with beta 10 the top of the span compressed against the
rail (1.53 dB, loop error -2.6 mV). It is not in the cell; the core is unchanged.

gmsweep on the built cell (``signoff sim benches/sweep.toml gmsweep --samples 0
--at pnp_beta=2,10`` at tt, ss_cold and ff_hot, at ff_hot with ``--at vdd=1.08`` and at
ss_cold with ``--at temp=85 --at vdd=1.08``; schematic, circuit of 1d5f2c8), worst
deviation from the minimax line and range:

.. list-table::
   :header-rows: 1

   * - Case
     - Cell of 38491bd with sub_pnp's ideal law, beta 2 / 10
     - Second attempt, beta 2 / 10
   * - tt
     - 1.69 / 1.43 dB, 44.3 / 44.7 dB
     - 0.59 / 0.48 dB, 37.4 / 37.7 dB
   * - ss_cold
     - 2.82 / 2.60 dB, 44.0 / 44.3 dB
     - 0.82 / 0.72 dB, 37.6 / 37.8 dB
   * - ff_hot
     - 1.47 / 1.23 dB, 38.2 / 38.4 dB
     - 0.49 / 0.36 dB, 36.1 / 36.8 dB
   * - ff, 85 C, 1.08 V
     - not run
     - 0.42 / 0.41 dB, 35.8 / 36.2 dB
   * - ss, 85 C, 1.08 V
     - not run
     - 0.43 / 0.66 dB, 36.5 / 36.7 dB

The steps per 0.05 V at tt are now 3.8, 4.4, 4.8, 5.0, 5.1, 5.0, 4.8 and 4.5 dB, an S
about a third as deep as before. What is left is the source nodes' floor at the bottom
(at 5 MHz about 0.8 pF, which the 1 kHz reading shows apart from the junctions'
recombination) and the bleed eating gm1 at the top.

The buffer loop (stab, ``--at vctrl=0.2`` and ``0.6``, schematic): with 1 pF across R_ls
the phase margin at VCTRL 0.2 V was 62.5, 65.1 and 58.7 degrees at tt, ss_cold and
ff_hot, but at 0.6 V it fell to 50.2, 50.4 and 47.1 degrees, and to 23.9 degrees at
ff_hot without the capacitor. With 2 pF it is 60.7, 60.0 and 58.7 degrees at 0.6 V
(tt, ss_cold, ff_hot), 59.5 degrees at tt, 85 C, 1.08 V, 58.2 degrees at ff, 85 C,
1.08 V and 63.6 degrees at ss, 85 C, 1.08 V. The 0.2 V runs with 2 pF were not repeated;
the sign-off run reads them. sub_pnp's ideal law alone costs about 2 degrees at ff_hot,
0.6 V (48.9 against 47.1 degrees with 1 pF).

Over-driven VCTRL (W10) is not bounded by this cell either. Operating points of the
gmsweep deck with VNEG held at -0.2 V (a scratch copy with VCTRL at 0 to 1.32 V) give a
current into VNEG of 0.29 mA at 0.6 V, 0.90 mA at 0.7 V and 2.1 mA at 0.8 V and above at
ff_hot (0.22, 0.68 and 1.5 mA at tt), against a rail that feeds about 0.4 mA, and the
transconductance at 5 MHz falls from -47.3 dB(A/V) at 0.6 V to -68 dB at 0.8 V and
-86 dB at 1.32 V. It stays in signoff/pending.

The transient sweep of the built cell was begun and not finished:
``signoff sim benches/sweep.toml sweep --samples 0 --at vctrl=0.2,0.3,0.4,0.5,0.6
--at pnp_beta=2`` at tt and ss_cold (schematic, circuit of 1d5f2c8), on a machine
running twelve to sixteen simulations at once, gave only the first two points before it
was stopped to free the machine for CI: -20.49 and -12.07 dB at tt (a step of 8.42 dB,
where gmsweep's two half steps add to 8.2 dB) and -22.46 and -13.76 dB at ss_cold (8.71
against 7.8 dB). The image sideband sits 0.9 and 1.4 dB above the wanted one at 0.2 V.
The worst deviation on transistors therefore stands on gmsweep alone, which read the
first cut's bottom about 1 dB flatter than the transients; ``make sweep`` on this cell
is the next run.
