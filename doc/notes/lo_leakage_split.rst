LO leakage split among device groups
====================================

The lo_leakage row takes the worst of ten fixed-seed mismatch samples of conv at tt.
LO reaches the output when the pair's drain currents differ at DC, which the quad
commutates like a baseband offset, or when LO couples past the switches. We refer every
leak to the input as the offset that would give it, LO / |wanted| x 10 mV, so the
specification's 22 dB is 0.79 mV and the 25 dB that we aim at on the schematic, to leave
3 dB for the layout, is 0.56 mV.

Every figure in this note is from the schematic at tt. Runs named by a folder under
/work/runs/core were made by the commands given with them and are not kept in the
project. Phasors and terms were read from their conv.dat files by txmix.lo_split (its
``--partial`` summary, or its ``phasors`` function called by hand outside signoff, which
the text says).

Method
------

``make lo-split`` (``python3 -m txmix.lo_split``) copies the project into
build/lo_split/RUN/ (or the folder given by ``--work``), rewrites the copy's cells with
mm_ok=0 on every kit device outside the group, and runs
``signoff sim signoff/txmixer.toml conv --corner tt --samples 10`` there, with its
output in RUN/sim. The product netlists carry no switch for this. The groups are:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - i1
     - I1 sources, their cascodes and the reference (txmix_core)
   * - pair
     - input pair M1/M2
   * - quad
     - Gilbert quad
   * - bleed
     - bleed units, the replica's units and sub_pnp's own draws
   * - triode
     - fixed-bias triode pair
   * - bias
     - txmix_bias
   * - ctrl
     - txmix_ctrl
   * - bias_res
     - baseband and LO bias resistors
   * - comb_drv
     - txmix_comb and txmix_drv
   * - rail
     - txmix_rail

Two more runs frame them: ``all``, the unchanged copy, and ``none``, with every group
off. In the kit's mismatch sections a resistor with mm_ok=0 still sits off its nominal
value (its model sets it one standard deviation off), so ``none`` (18.42 dB of gain) is
the reference that every group is taken from, not the nominal run (18.47 dB).

ngspice draws its mismatch numbers one after another in netlist order, and a device
with mm_ok=0 draws none. A group run made with mm_ok=0 alone therefore hands the
enabled devices other numbers than the all-on run does: in a hand-built operating-point
deck of the whole IP at seed 1 (tt mismatch sections, outside signoff), the first pair
device got a threshold shift of -147 uV instead of +93 uV. The script follows each
disabled device that is drawn ahead of the group with an unconnected copy of itself,
which draws in its place. With those copies the same deck gave every one of 18 probed
device parameters, at least one in every group, exactly its all-on value. Copies made of
MIM capacitors (one draw each, and cheaper) did not keep the order, so the copies are
of the device itself.

The script reads each run's conv.dat with txmix.spectrum and keeps the LO tone as a
complex phasor, referred to the input as LO / |wanted| x 10 mV, where 10 mV is half of
the 20 mV baseband peak. A group's term in a sample is its offset less the offset of
``none``. doc/data/lo_split.csv holds every run (generated, with its command in the
first line), and ``make budget`` (``python3 -m txmix.budget``) prints the first-cut
table below from it.

A full split takes hours, so on a changed core we run only some groups:
``--runs all,none,quad --partial`` simulates and collects those runs alone, prints each
run's worst sample and each group's rms offset against ``none``, and writes its CSV
only to a file given by ``--out``. A partial CSV cannot feed ``make budget``, which adds
up every group.

Present core
------------

The core that this section starts from has 6 bleed units a side and a quad of one
instance a device, 144 um by 0.2 um with ng=24, each pair in its own n-well on its
common source (design note on the negative rail). We ran all, none and quad:

    python3 -m txmix.lo_split --runs all,none,quad --partial -j 2 \
        --work /work/runs/core/split_present --out /work/runs/core/split_present.csv

doc/data/lo_split_single_quad.csv is a copy of that CSV.

.. list-table:: Present core, conv at tt, schematic (split_present)
   :header-rows: 1

   * - Sample
     - All-on LO rejection
     - All-on offset
     - Quad term
     - All-on less the quad term
   * - 1
     - 33.93 dB
     - 0.201 mV
     - 0.228 mV at 147 degrees
     - 0.029 mV
   * - 2
     - 21.93 dB
     - 0.801 mV
     - 0.651 mV at 153 degrees
     - 0.197 mV
   * - 3
     - 26.96 dB
     - 0.449 mV
     - 0.124 mV at -65 degrees
     - 0.354 mV
   * - 4
     - 29.85 dB
     - 0.322 mV
     - 0.357 mV at 146 degrees
     - 0.114 mV
   * - 5
     - 37.17 dB
     - 0.138 mV
     - 0.123 mV at 150 degrees
     - 0.045 mV
   * - 6
     - 27.22 dB
     - 0.435 mV
     - 0.411 mV at 149 degrees
     - 0.217 mV
   * - 7
     - 26.08 dB
     - 0.497 mV
     - 0.092 mV at 10 degrees
     - 0.437 mV
   * - 8
     - 22.64 dB
     - 0.738 mV
     - 0.732 mV at 154 degrees
     - 0.021 mV
   * - 9
     - 34.13 dB
     - 0.197 mV
     - 0.196 mV at 157 degrees
     - 0.027 mV
   * - 10
     - 24.28 dB
     - 0.611 mV
     - 0.272 mV at 165 degrees
     - 0.604 mV

The nominal run gives 45.53 dB and ``none`` 45.67 dB. The all-on offsets have an rms of
0.500 mV against ``none`` and the quad's terms 0.382 mV, so the quad is still the
largest group, about the 0.37 mV of the first cut although each device is three times
as wide and its body moved to the common source. Its term lies near 150 degrees in eight
samples, and it alone makes the two worst samples (2 and 8). Without it the worst of ten
would be sample 10, 0.604 mV or 24.4 dB, the junction term treated below.

The kit's length draw
---------------------

The kit's sg13_lv_pmos (tt mismatch section, models sg13g2_moslv_mod_mismatch with the
sigmas of sg13g2_moslv_mismatch) draws four numbers once for each instance:

.. list-table::
   :header-rows: 1

   * - Draw
     - Sigma
     - Scaling
   * - L
     - 2 nm
     - absolute, the same for every W, L, ng and m
   * - W
     - 4 nm
     - absolute, the same for every W, L, ng and m
   * - threshold (delvto)
     - 2.2 mV um
     - over the root of m W L
   * - mobility factor (factuo)
     - 0.33 % um
     - over the root of m W L

An instance's fingers (ng) and its m copies share its one draw. The length error of a
quad device is therefore 1 % of its 0.2 um whatever its width, while k instances in
parallel get k independent errors, which average to 1 % over the root of k. Splitting a
device leaves its threshold and mobility spread as it was, since those already scale
with the total area. The first-cut note showed that the length draw, not the
threshold, makes the quad's term (one quad device moved by 2 nm of L gave 0.203 mV).

Whether the extracted netlist keeps one instance for each drawn unit, or one for each
finger, or merges them, decides how many length draws the extracted core gets. That was
not checked, and the extraction should list the units as drawn.

Quad in arrays of units
-----------------------

Each quad device is now 12 units of 12 um by 0.2 um with ng=2, each its own instance
(xq1u1 to xq4u12), as the common-centroid array will draw them: two fingers a unit
with the drain between them, 24 units of the two devices of a pair in that pair's
n-well. The total width, finger width and drain area are those of the single device,
so the nominal circuit hardly moves, and the expected quad term is
0.382 / sqrt(12) = 0.110 mV.

.. list-table:: Quad of 12 units a device, conv at tt, schematic
   :header-rows: 1

   * - Run
     - Gain
     - LO rejection
     - Supply current
   * - nominal
     - 20.53 dB (20.41 dB before)
     - 45.28 dB (45.53 dB)
     - 7.34 mA (7.35 mA)
   * - pnp_beta = 10
     - 20.92 dB (20.79 dB)
     - 47.00 dB (47.23 dB)
     - 7.33 mA (7.34 mA)
   * - vdd = 1.08 V
     - 20.33 dB (20.21 dB)
     - 50.84 dB (50.84 dB)
     - 6.84 mA (6.85 mA)

The ten samples of the lo_leakage row were run in a copy of the project with this core
(``signoff sim -j 1 --out /work/runs/core/k12/sim signoff/txmixer.toml conv --corner tt
--samples 10`` in /work/runs/core/k12, whose cells equal the committed ones but for the
comment lines above the quad, which were written after the run):

.. list-table:: Quad of 12 units a device, ten samples, conv at tt, schematic (k12)
   :header-rows: 1

   * - Sample
     - LO rejection
     - Offset
   * - 1
     - 31.31 dB
     - 0.272 mV
   * - 2
     - 31.72 dB
     - 0.260 mV
   * - 3
     - 25.06 dB
     - 0.559 mV
   * - 4
     - 37.10 dB
     - 0.140 mV
   * - 5
     - 35.42 dB
     - 0.169 mV
   * - 6
     - 35.21 dB
     - 0.174 mV
   * - 7
     - 28.98 dB
     - 0.355 mV
   * - 8
     - 34.37 dB
     - 0.191 mV
   * - 9
     - 23.40 dB
     - 0.676 mV
   * - 10
     - 39.92 dB
     - 0.101 mV

The worst of ten is 23.40 dB in sample 9 (0.676 mV), and the next is 25.06 dB in sample
3. The all-on offsets have an rms of 0.345 mV against this core's own ``none`` run
(45.51 dB, split_k12/none), down from 0.500 mV. The row is met on the schematic with
1.4 dB to spare, and the 25 dB aim is not. The two worst samples are not quad samples:
their offsets lie at -121 and 56 degrees, far from the quad's 150 degree axis.

The rail and the WELL buffer changed in the same landing, and the rail's devices draw
ahead of sub_pnp, so the same seeds hand sub_pnp other numbers again. In the CI run of
a31927b the ten samples gave 38.14, 30.99, 24.16, 33.06, 33.88, 33.08, 28.55, 33.43, 24.37
and 33.17 dB, a worst of ten of 24.16 dB in sample 3.

The quad group on this core was run with its own ``none``:

    python3 -m txmix.lo_split --runs none,quad --partial -j 1 \
        --work /work/runs/core/split_k12 --out /work/runs/core/split_k12_nq.csv

run from the copy in /work/runs/core/k12, with split_k12/all a link to that copy's
all-on run. The three runs were then collected into
doc/data/lo_split_quad_units.csv (``--collect-only --partial --runs all,none,quad``).
The quad's terms have an rms of 0.134 mV over the ten samples, against the 0.110 mV that
the root of 12 predicts and the 0.382 mV of the single device. The largest is 0.267 mV
in sample 7, and in samples 3 and 9, the two worst, it is 0.112 and 0.060 mV.

What is left: the junction beta
-------------------------------

The bleed group's term is e V_T for a relative error e between the emitter currents of
the two sides (design note on sub_pnp mismatch). With the sigmas that sub_pnp assumes
(0.3 % current scale and 1 % beta, once for each instance) it came to 0.33 mV on the
first cut, and no device of the core moves it: any conductance added at the source
nodes lowers the gain in the same ratio as the offset current, and the gain range
leaves no room for that.

Its draws are not tied to the core's own devices. sub_pnp's draws come after every kit
device of the IP in netlist order, so the 44 quad instances that were added hand every
sub_pnp other numbers under the same seeds. conv measures the collector current of each
side through its 50 ohm substrate resistor (vsubp, vsubn in each run's log), and their
difference shows the new draws directly:

.. list-table:: Collector current of SP less that of SN, over their mean, conv at tt
   :header-rows: 1

   * - Sample
     - Single quad device (split_present/all)
     - 12 units a device (k12)
   * - 1
     - +0.34 %
     - +1.45 %
   * - 2
     - +0.76 %
     - -0.07 %
   * - 3
     - +1.09 %
     - -2.72 %
   * - 4
     - -0.43 %
     - -0.85 %
   * - 5
     - -0.14 %
     - -1.45 %
   * - 6
     - +1.16 %
     - -0.72 %
   * - 7
     - -2.29 %
     - +0.50 %
   * - 8
     - +0.20 %
     - -0.41 %
   * - 9
     - -0.35 %
     - +2.52 %
   * - 10
     - -2.60 %
     - -0.28 %

The samples with the largest imbalance are the worst once the quad is out of the way:
samples 7 and 10 of the present core (0.437 and 0.604 mV without the quad), samples 3
and 9 with the units. That is about 0.23 mV of offset for each percent of collector
imbalance, and with sqrt(2) x sqrt(0.3 %^2 + 1 %^2) = 1.48 % rms of imbalance, which
the columns above match (1.3 % and 1.4 % rms), the junction term is about 0.34 mV rms
along one axis. For such a term the worst of ten independent samples has a median of
1.83 sigma, 0.62 mV or 24.1 dB. All ten stay above 25 dB with a probability of about
0.36 and above 22 dB with about 0.82. The 25 dB on the schematic therefore rests on the
assumed beta sigma and on which numbers the seeds give sub_pnp, not on the core, and
any device added ahead of sub_pnp in the netlist reshuffles them.

Corners of the final core
-------------------------

Nominal devices, schematic, run on the worktree with this core (p1db from the copy in
/work/runs/core/k12, whose cells are the same):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Before (README table)
     - Command, output folder under /work/runs/core
   * - conv gain at ss_cold, beta 2 / 10
     - 20.67 / 20.94 dB
     - 20.5 / 20.7 dB
     - ``signoff sim -j 1 signoff/txmixer.toml conv --corner ss_cold,ff_hot --samples 0``,
       final_conv_corners
   * - conv gain at ff_hot, beta 2 / 10
     - 21.44 / 21.28 dB
     - 21.4 / 21.2 dB
     - same run
   * - conv gain at ff_hot, 1.08 V
     - 19.62 dB
     - 19.6 dB
     - same run
   * - supply current at ss_cold / ff_hot
     - 5.21 / 9.89 mA
     - 5.22 / 9.89 mA
     - same run
   * - supply current at tt
     - 7.34 mA
     - 7.35 mA
     - k12 (the ten-sample run above)
   * - gain range at ff_hot, beta 2 / 10
     - 36.26 / 34.50 dB
     - 36.3 / 34.5 dB
     - ``signoff sim -j 1 signoff/txmixer.toml range --corner ff_hot``, final_range_ff_hot
   * - gain range at ff_hot and 1.08 V, beta 2 / 10
     - 34.81 / 33.49 dB
     - 34.8 / 33.6 dB
     - same run (rows gain_range_low_supply and gain_range_slow_hot)
   * - output P1dB at tt
     - -8.43 dBm
     - -8.5 dBm
     - ``signoff sim -j 1 signoff/txmixer.toml p1db --corner tt``, final_p1db_tt

The run at ff_hot already holds the 1.08 V crossing, so ``range --corner ff_hot --at
vdd=1.08`` was not run on its own.

Attempts
--------

.. list-table:: Worst of ten, conv at tt, schematic
   :header-rows: 1

   * - Core
     - Worst of ten
     - Run
   * - quad of one instance a device (start)
     - 21.93 dB, 0.801 mV (sample 2)
     - split_present/all
   * - quad of 12 units a device
     - 23.40 dB, 0.676 mV (sample 9)
     - k12

Only the one mend was simulated. More units would take the quad's 0.134 mV lower, but
against about 0.34 mV of junction term it would move the worst of ten by well under a
decibel, and it would hand sub_pnp new numbers again. The junction term needs a better
founded beta sigma, a per-side correction such as the later DC-feedback LO suppression
loop, or sub_pnp's draws placed where edits of the blocks do not move them (ahead of the
blocks in cells/txmix.sp). None of those is in the core.

First-cut core
--------------

Every figure in this section comes from the first-cut core (24 and 8 bleed units, a quad
of 48 um by 0.2 um with its body on VDD), with the per-instance sub_pnp draws in place.
doc/data/lo_split.csv still holds this split, the only full one, and ``make budget``
prints it.

Before this split the schematic gave 21.9 dB in sample 7, an input-referred offset of
0.80 mV, while the plan's terms (I1 0.12 mV, input pair 0.15 mV, bleed junctions
0.08 mV, quad 0.05 mV of sigma) predict a worst of ten near 29 dB. The nominal circuit
gives 45 dB. To find the excess we ran the same ten samples with mismatch on one device
group at a time and added the groups up again.

Results
~~~~~~~

Schematic, tt, the ten seeds of the lo_leakage row, sub_pnp with its own draws
(make lo-split, make budget). Sigma is the rms of a group's input-referred offset over
the ten samples. The real and imaginary parts are taken against the start of the
measured window. A DC imbalance of the pair's drain currents (I1, pair, bleed) lies near
the imaginary axis (the bleed group on the 75 degree axis in every sample), because the combiner
turns current into voltage through j X.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma
     - Share of the variance
     - Real, imaginary part
     - Worst of ten without the group
   * - quad
     - 0.366 mV
     - 53.0 %
     - 0.311, 0.193 mV
     - 24.3 dB
   * - bleed
     - 0.333 mV
     - 43.9 %
     - 0.085, 0.322 mV
     - 23.0 dB
   * - pair
     - 0.075 mV
     - 2.2 %
     - 0.023, 0.072 mV
     - 23.6 dB
   * - i1
     - 0.038 mV
     - 0.6 %
     - 0.010, 0.037 mV
     - 23.4 dB
   * - ctrl
     - 0.026 mV
     - 0.3 %
     - 0.006, 0.025 mV
     - 23.6 dB
   * - bias
     - 0.009 mV
     - below 0.1 %
     - 0.003, 0.008 mV
     - 23.4 dB
   * - comb_drv
     - 0.004 mV
     - below 0.1 %
     - 0.003, 0.002 mV
     - 23.3 dB
   * - triode
     - 0.002 mV
     - below 0.1 %
     - 0.001, 0.001 mV
     - 23.4 dB
   * - bias_res
     - 0.001 mV
     - below 0.1 %
     - 0.001, 0.001 mV
     - 23.4 dB

The root-sum-square of the groups is 0.50 mV against 0.48 mV for the all-on runs. Summed
sample by sample the groups miss the all-on phasors by 0.053 mV rms, 11 % of their
sigma, and give a worst of ten of 0.68 mV, 23.4 dB (sample 2), against 0.71 mV, 22.9 dB
(sample 7) in the all-on run. The rest is an interaction. The control block's offset
moves V_EB by several millivolts, and with it G_j, the maximum gain (0.57 dB rms over
the samples from the control block alone, 0.21 dB from the bias cell) and every other
group's input-referred offset. The samples with the lowest gain (7 and 9) therefore come
out worse in the all-on run than in the sum, and those with the highest (2 and 3)
better. "Without the group" is the worst of
ten of the summed phasors with that group's term taken out, so a term that cancels
another in the worst sample can make it worse.

Before sub_pnp drew its own scale and beta, the same seeds gave 21.9 dB (0.80 mV,
sample 7). Those ten phasors equal today's all-on phasors less the bleed group's term to
0.016 mV rms, so the kit devices kept their numbers and the earlier excess was already
the quad.

Cause
~~~~~

The quad gives 0.37 mV of sigma against the 0.05 mV that the plan allowed. Its phasor
lies on one axis in every sample, about 108 degrees from the DC imbalance, so it is not
the duty-cycle term that the plan counted (design review, R16) but LO coupled past the
switches. Two nominal conv runs at tt (signoff sim, schematic) with one quad device
changed by hand in a scratch copy show which draw does it:

.. list-table::
   :header-rows: 1

   * - One device (xq1) changed by one sigma of the kit's draw
     - Input-referred change
   * - L from 0.200 to 0.202 um (the kit's 2 nm, 1 % of L)
     - 0.203 mV at -33 degrees
   * - threshold by 0.71 mV (2.2 mV um over the root of 9.6 um2), from a source in
       series with its gate
     - 0.004 mV, as small as the solver's own noise

Four devices with independent length errors of 0.203 mV each give 0.41 mV, which is
the quad's measured 0.37 mV within the spread of ten samples, and the threshold draws
add nothing that shows. The length error is drawn once for each instance whatever its
size, and the phase points at the gate capacitance, so we expect the term to follow
each quad device's gate capacitance times dL/L. A quad made twice as wide in one
instance per device would then double the term, while k instances per device in common
centroid would cut it by the root of k. Neither was simulated.

The bleed group comes second with 0.33 mV, and it comes from the sigmas that sub_pnp
assumes (design note on sub_pnp mismatch), about 0.24 mV of it from the 1 % beta by the
estimate in that note. It is e V_T for an emitter-current error e, so no device size
moves it. I1, the pair and every
other group together stay below 0.09 mV, well inside the plan's 0.19 mV for I1 and the
pair.

What was changed
~~~~~~~~~~~~~~~~

Only sub_pnp, which now draws its own current scale and beta. No resize was made: the
quad is the largest contributor, and the quad, the LO bias resistors and the LO ports
of txmix_core are being changed for the quad's new gate bias (architecture, "Open after
the first cut"). From the summed phasors, a quad term halved gives 24.6 dB, halved with
the bleed term halved too gives 29.2 dB, and without quad and bleed the rest gives
34.8 dB, so the 25 dB aimed at on the schematic rests on the quad and on the beta
assumption, not on I1 or the pair.

.. list-table:: Worst of ten, schematic, tt
   :header-rows: 1

   * - Run
     - Worst of ten
   * - conv with 10 samples, before sub_pnp drew (kit devices only)
     - 21.9 dB, 0.80 mV (sample 7)
   * - conv with 10 samples, sub_pnp drawing (all-on run of make lo-split)
     - 22.9 dB, 0.71 mV (sample 7)
