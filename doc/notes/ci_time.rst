CI time
=======

Every row runs the whole IP at transistor level, so CI time is the sum of the whole-IP
transients. One time point of the whole IP (about 350 kit devices, most of them PSP
MOSFETs) costs about 4.5 ms of one thread. The solver is not the cost: the same conv run
took 147 s with KLU and 141 s with the default sparse solver, so device evaluation
dominates, and the number of time points sets the time.

Time points
-----------

Two things set them. Where the LO runs, its truncation error holds the step near 20 to
25 ps. Elsewhere the charge pump's clock edges do: about 4500 points per microsecond,
most of them within a few nanoseconds of the 60 edges per microsecond. The benches that
run microseconds without the LO (ctrl, stab, startup, and the settling of function) are
therefore set by the rail.

Step bound
----------

ngspice bounds the step by TSTEP when the tran line gives no bound. The function bench
gave none, so its 6 us of settling ran at 25 ps. The benches now give a bound of 1 ns
where the LO's truncation error sets the step anyway, and keep 25 ps where a small tone
needs it. Hand runs of the signoff decks at tt on the schematic (ngspice alone, run
folders of ``signoff sim ... --corner tt``):

.. list-table::
   :header-rows: 1

   * - Deck
     - Bound
     - Time points
     - Figure
   * - function
     - 25 ps (no bound given)
     - 272699
     - gain 20.434 dB
   * - function
     - 1 ns
     - 52182
     - gain 20.435 dB
   * - conv
     - 25 ps
     - 41487
     - gain 20.4096 dB, LO rejection 45.53 dB, spur -43.33 dBc
   * - conv
     - 1 ns
     - 31011
     - gain 20.4097 dB, LO rejection 45.63 dB, spur -43.37 dBc
   * - range, VCTRL 0.2 V
     - 12.5 ps
     - 64277
     - gain -23.88 dB
   * - range, VCTRL 0.2 V
     - 25 ps
     - 42232
     - gain -24.06 dB
   * - range, VCTRL 0.2 V
     - 1 ns
     - 31830
     - gain -23.46 dB

At maximum control the bound moves nothing that a row reads. At the bottom of the span
the tone lies 44 dB below the LO-driven nodes, and the truncation error alone does not
resolve it, so range keeps 25 ps (tempco too until the section on tempco below). The 25 ps figure itself sits 0.18 dB below
the 12.5 ps one at 0.2 V and 0.06 dB above it at 0.6 V, so the range reads about 0.25 dB
high at tt, against margins of 3.6 dB or more. p1db with the 1 ns bound gave -8.52 dBm at
tt (signoff sim), where the CI run of the 25 ps bench gave -8.5 dBm.

A looser reltol is no way out. With reltol 1e-3 and the ctrl bench's 20 ns bound the
ring of the charge pump never started, because Gear integration over steps near its
period damps the oscillation, and the pump stayed off for the whole run.

Where the time goes
-------------------

A whole ``signoff run signoff/txmixer.toml`` of b45d53b on this machine's 8 cores took
40.5 minutes (249 minutes of user time), of which 34 minutes in the spec check and 6.4
in the planted fault. Summed over the runs of each bench (wall time of each ngspice run
while eight ran at once, and its accepted time points):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
     - Time points
   * - range
     - 10
     - 4445
     - 779837
   * - conv
     - 17
     - 3320
     - 482692
   * - p1db
     - 3
     - 2403
     - 373402
   * - tempco
     - 3
     - 1881
     - 359754
   * - stab
     - 6
     - 1266
     - 194220
   * - startup
     - 3
     - 830
     - 129076
   * - function
     - 3
     - 797
     - 127818
   * - ctrl
     - 3
     - 459
     - 73996

The LO cannot run for less. With the LO started at 100 ns in a long conv deck at tt
(hand run of the signoff deck, outside the project), WELL moved from -13 to +35 mV and
back to 27 mV over the 700 ns after the start, and the gain read in 200 ns windows
ending 300 to 900 ns after it went from 21.94 through 19.91 to 20.31 dB. At maximum
control the buffer loop crosses over near 1.7 MHz and takes that long to follow the
quad's common mode once the LO switches it. With the bench's own timing (LO at 300 ns,
run to 1.4 us), the window that conv reads (600 to 800 ns) gave 20.354 dB and the
windows ending 1.1 to 1.4 us gave 20.285 to 20.289 dB, so conv reads the gain 0.07 dB
high. Its nominal LO rejection is no figure of the circuit: the same windows read 47 to
76 dB, against the 24 to 38 dB of the mismatch samples.

Charge tolerance
----------------

Raising ngspice's charge tolerance (chgtol) from its default of 1e-14 C to 1e-13 C cut
the accepted time points of a 400 ns conv deck at tt by 42 % (16703 to 9759), while a
larger itl4 or abstol changed nothing. The truncation-error test in these runs is
therefore set at the many small charges for which chgtol is the floor. Rejected points
were 30 % of all in either case. Each bench was run at tt with chgtol 1e-13 in the
sign-off options (``signoff sim ... --corner tt --samples 0``) and compared with the
same run at the default:

.. list-table::
   :header-rows: 1

   * - Bench
     - Default
     - chgtol 1e-13
     - Time points
     - Taken
   * - conv, beta 2
     - gain 20.3543 dB, LO rejection 54.34 dB, spur -48.8 dBc at 1769 MHz
     - 20.3435 dB, 53.81 dB, -49.9 dBc at 1115 MHz
     - 28779 to 16406
     - no
   * - conv, beta 10
     - LO rejection 46.33 dB
     - 45.08 dB
     - 28536 to 16415
     - no
   * - p1db
     - -8.5562 dBm
     - -8.5507 dBm
     - 126885 to 77949
     - yes
   * - function
     - 20.3940 dB
     - 20.4011 dB
     - 43242 to 26815
     - yes
   * - ctrl
     - loop error 0.3681 mV, V_mid 0.398964 V
     - 0.3635 mV, 0.398956 V
     - 24944 to 14838
     - no (below)
   * - startup
     - t_on 0.3528 us, t_rail 1.4719 us
     - 0.3513 us, 1.4729 us
     - 42976 to 25378
     - no (below)
   * - stab, VCTRL 0.6 V
     - 63.09 degrees
     - 62.87 degrees
     - 32350 to 19611
     - no (below)
   * - stab, VCTRL 0.2 V
     - 54.03 degrees
     - 413.48 degrees
     - 32344 to 19618
     - no

In stab the difference of two runs is the measured response, and at 0.2 V the looser
steps left enough of their own error in it that the phase was unwrapped one turn off.
conv keeps the default for its LO and spur readings. In a whole sign-off run with the
looser tolerance in startup, the deck stopped at ff_hot with a time step too small in
the isolation diode of the buffer's p-well (xdut.xctrl.xrailwell), the diode that also
stopped the coarse rail runs of the rail note, so startup keeps the default as well.
ctrl passed the three sign-off corners with it (loop errors of 0.520 and 0.566 mV at
ss_cold and ff_hot, against 0.549 and 0.567 mV), but stopped the same way at ff, 85 C,
1.08 V in the crossings run, so ctrl keeps the default too. Only p1db and function,
whose 1 ns bound keeps the steps short, set ``option chgtol=1e-13`` in their control
blocks. At ss_cold and ff_hot the sign-off run gave function gains of 20.674 and
21.167 dB, against 20.615 and 21.311 dB with the default.

The weak tone at the bottom of the span
---------------------------------------

At VCTRL 0.2 V the wanted sideband leaves the driver at -54 dBm, next to 2 x LO at
-7 dBm and 4 x LO at -25 dBm. A long range deck at 0.2 V (LO at 100 ns, hand runs of
the signoff deck at tt, outside the project), read in 200 ns windows ending 400 to
1000 ns, gave:

.. list-table::
   :header-rows: 1

   * - Step control
     - Gain over the windows (dB)
     - Time points (1 us)
   * - 12.5 ps bound
     - -23.74 to -24.02
     - 80539
   * - 25 ps bound (the bench)
     - -23.60 to -24.23
     - 54071
   * - 1 ns bound, truncation error alone
     - -23.67 to -24.33
     - 51151
   * - 25 ps bound, chgtol 1e-13
     - -23.20 to -24.52
     - 40335

The spread from window to window is the integration error of the strong LO harmonics,
not the linear interpolation of ``linearize``: the raw points of the 25 ps run with
chgtol 1e-13, read by four-point Lagrange interpolation or by a least-squares fit of
every product of the LO and the baseband up to 20 GHz, spread as widely (-23.1 to
-24.5 dB). range keeps 25 ps and the default tolerance. Its reading at 0.2 V carries
about +-0.3 dB of this error, against margins of 3.7 dB or more on the range rows.

tempco
------

At mid control the tone is some 20 dB stronger. tempco at ff_hot with a 1 ns bound
(``signoff sim ... tempco --corner ff_hot``) gave -1.981, -2.113 and -1.504 dB at -40, 27
and 85 C against -1.994, -2.104 and -1.434 dB with 25 ps, a mid-control shift of 0.61
against 0.67 dB, with 28 % fewer time points. tempco now bounds the step at 1 ns.

p1db steps
----------

p1db drove -30, -20, -15 and -10 dBm. At -20 dBm the gain was already 4.8 to 5.5 dB down
at every corner, so the 1 dB point was interpolated across the whole 10 dB of the first
step and the two larger drives took no part. The steps are now -30, -27 and -24 dBm.
With -30, -25 and -20 dBm the gain at -25 dBm was 1.6 to 2.0 dB down, and OP1dB read
-7.53, -8.14 and -7.28 dBm at tt, ss_cold and ff_hot, 0.6 to 1.0 dB above the old
figures, which the coarse step had pulled low. With the present steps (``signoff sim
signoff/txmixer.toml p1db --corner tt,ss_cold,ff_hot``) the gain was 0.76, 0.99 and
0.97 dB down at -27 dBm and 2.1 to 2.6 dB down at -24 dBm, and OP1dB read -7.12, -7.66
and -6.76 dBm. Three runs of 800 ns instead of four, with the looser charge tolerance,
take 60 % fewer time points.

Rows read from range
--------------------

conv_gain_beta10 and conv_gain_low_supply held the gain at maximum control at beta 10
and at ff, 85 C, 1.08 V, each from a conv run of its own. range already runs the conv
stimulus at maximum control at those points (its rows run beta 2 and 10 at every corner
and at the crossing), with the finer 25 ps bound, and prints that gain as gain_hi_db.
Both rows now read it, with the same limit, which takes four conv runs out of CI. In the
sign-off run the two readings differ by 0.011 dB or less (20.8144 against 20.8036 dB at
tt and beta 10).

Result
------

``.ci/run`` on a clean clone of 9a5732d, alone on this machine's 8 cores, passed in 38.8
minutes with 237.6 minutes of user time (1898 s of spec check, 410 s of planted fault),
against 40.5 and 249 minutes for a signoff run of b45d53b's benches. The aim of 30 minutes
on 8 cores is not met, and 2 cores would need about 119 of their 120 minutes. The I1
cascodes merged into one device a side took 7 % off a conv deck's time with its figures
within 0.001 dB, but the change hands every sub_pnp other mismatch numbers and was not
made.

Start-up fault on a short bench
-------------------------------

The planted start-up fault reran bias_startup, and so the whole-IP startup deck (two
ramps, 17 us with the pump running) at every corner, about 410 s on 8 cores. It now
reruns bias_startup_held_rail, which reads the bias cell's start-up from the bench
biasstart: the same two ramps and the same 5 % test, with every block of the IP as the
bias cell's load except the rail, whose VNEG is held at its set point and whose bias
diodes are copied. Without the pump's edges the run takes few time points. ``signoff sim
signoff/txmixer.toml biasstart --corner tt,ss_cold,ff_hot`` took 18.8 s of wall time and
43.8 s of user time for the three corners, and gave t_on of 0.367, 0.426 and 0.502 us,
against 0.35, 0.41 and 0.50 us from startup. With the fault's patch applied to a copy it
gave 6.1 us at tt, 11 us at ss_cold and 0.91 us at ff_hot, where leakage restarts the
cell as it did in startup, so the row fails at two corners. The locked bias_startup row
still runs on startup.
