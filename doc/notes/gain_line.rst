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
