Corner crossings of the circuit with the negative rail
=====================================================

The crossings were run again on the circuit of b45d53b, which later commits leave as it
is: the negative rail and its pump, the denser bleed units and the quad of 12 units a
device, with the benches of the design note on CI time. The method, the crossings and the benches are those of the design note
"Corner crossings of the first-cut circuit". Every figure here is from the schematic,
nominal devices, PNP beta 2 and 10.

The four ``signoff sim`` calls of ``make crossings`` ran with ``CROSSINGS_JOBS=6``. ss_cold
ran from the Makefile, and ff_hot_low, ss_hot_low and the passives call were then started
by hand with the Makefile's own command lines (``-j 6``, ``-j 3`` and ``-j 3``) so that
they ran at the same time. Each call also runs the variants of the project's crossing
rows, so range ran at more points than the table needs (ss, bcs, 85 C, 1.08 V among them).

In the first pass ctrl still carried the looser charge tolerance of the CI time note, and
at ff_hot_low, ff_hot_low_wcs and ff_hot_wcs (beta 10) ngspice stopped with a time step
too small in the isolation diode of the buffer's p-well. ctrl went back to the default
tolerance, and those runs were repeated with ``signoff sim --samples 0 --at
pnp_beta=2,10 signoff/txmixer.toml ctrl --corner ff_hot --at vdd=1.08`` and the same on
benches/crossings.toml at ff_hot_low_wcs and ff_hot_wcs. Their figures are in the tables
below, while build/crossings/summary.csv of that run keeps the void entries. The ctrl
figures at ss_cold, ss_hot_low and ss_cold_bcs come from the first pass, with the looser
tolerance, which moved the loop error by 0.03 mV or less at the sign-off corners.

Results
-------

Bias, rail and control loop, each cell beta 2 / 10. ctrl reads at VCTRL 0.6 V, the loop
error is the worse end of the span, and "open" means that stab found the loop gain below
0 dB at its lowest frequency, so the run gave no margin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_on (us)
     - t_rail (us)
     - Loop error (mV)
     - V_mid (V)
     - WELL above VNEG (V)
     - VNEG (V)
     - PM at 0.2 V (degrees)
     - PM at 0.6 V (degrees)
   * - ss_cold
     - 0.41 / 0.41
     - 1.39 / 0.59
     - 0.52 / 0.49
     - 0.3937 / 0.3848
     - 0.105 / 0.128
     - -0.196 / -0.195
     - 60.9 / 62.0
     - 60.2 / 69.3
   * - ff_hot_low
     - 0.84 / 0.84
     - 1.14 / 1.87
     - 1.04 / 0.40
     - 0.3923 / 0.3762
     - 0.130 / 0.173
     - -0.188 / -0.187
     - 49.5 / 48.6
     - 64.5 / 71.3
   * - ss_hot_low
     - 0.28 / 0.28
     - never / 0.61
     - 6.73 / 0.37
     - 0.3920 / 0.3759
     - 0.099 / 0.184
     - -0.140 / -0.189
     - 58.1 / 58.2
     - open / 75.1
   * - ss_cold_bcs
     - 0.36 / 0.36
     - 0.37 / 0.38
     - 0.55 / 0.36
     - 0.3929 / 0.3841
     - 0.102 / 0.125
     - -0.197 / -0.196
     - 51.3 / 52.8
     - 66.4 / 71.4
   * - ff_hot_low_wcs
     - 0.87 / 0.87
     - never / 0.98
     - 1.14 / 0.23
     - 0.3911 / 0.3746
     - 0.096 / 0.164
     - -0.162 / -0.187
     - 59.6 / 58.5
     - open / 70.5
   * - ff_hot_wcs
     - 0.47 / 0.47
     - 2.21 / 0.63
     - 0.49 / 0.24
     - 0.3928 / 0.3763
     - 0.352 / 0.395
     - -0.189 / -0.189
     - 58.7 / 57.7
     - 61.9 / 67.7

"never" means that VNEG did not come within 10 % of its set point in the 11 us run.

Signal chain at maximum control, beta 2 / 10. The LO rejection is that of nominal devices
and, as the CI time note shows, moves by several dB with the reading window.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Range (dB)
     - LO rejection (dB)
     - Supply, beta 2 (mA)
     - S22 (dB)
   * - ss_cold
     - 20.25 / 20.81
     - 47.6 / 43.3
     - 34.6 / 40.3
     - 5.26
     - -10.4
   * - ff_hot_low
     - 19.48 / 19.29
     - 34.9 / 33.7
     - 61.4 / 50.8
     - 8.89
     - -18.6
   * - ss_hot_low
     - 18.46 / 18.75
     - 43.5 / 39.9
     - 78.2 / 50.9
     - 6.42
     - -11.3
   * - ss_cold_bcs
     - 19.41 / 19.63
     - 40.7 / 39.6
     - 42.6 / 46.5
     - 6.56
     - -13.3
   * - ff_hot_low_wcs
     - 20.07 / 19.84
     - 38.3 / 36.4
     - 69.6 / 53.9
     - 7.16
     - -9.9
   * - ff_hot_wcs
     - 21.26 / 20.89
     - 39.2 / 36.7
     - 35.1 / 59.6
     - 7.99
     - -8.9

range at ss devices, bcs passives, 85 C and 1.08 V (a variant of gain_range_slow_hot that
the passives call ran) gave 38.2 dB at beta 2.

What misses where
-----------------

The gain rows hold at every crossing: at least 18.5 dB at maximum control and a range of
33.7 dB or more, where the first cut lost the top of the span cold and the range hot.
ss_cold_bcs, which gave 6.5 dB of range in the first cut, now gives 40.7 dB.

The rail does not hold VNEG hot at the low supply with beta 2, where WELL sinks the
largest base current. At ss_hot_low VNEG settles at -0.140 V instead of -0.196 V, so
t_rail reads the whole run, the WELL buffer's loop error at VCTRL 0.6 V is 6.7 mV
(ctrl_veb_error asks 2 mV), and stab finds the loop open at 0.6 V. ff_hot_low_wcs shows
the same start-up miss and the open loop at 0.6 V, with VNEG at -0.162 V and a loop
error of 1.1 mV in ctrl. ff_hot_low, with bcs passives, keeps VNEG at -0.188 V. The chain does not see it yet (18.5 dB of gain and 43.5 dB of range at
ss_hot_low), because the bleed still reaches its level with WELL at -0.04 V, but the
control loop has lost its top end there. Why the feed falls short at that crossing has
not been analysed. This is the first attempt at the rail there, and it stands in
signoff/pending under crossings.

V_mid falls 9 to 17 mV at beta 10 at every crossing (0.375 to 0.385 V), which the open
item vmid_beta covers. At beta 2 it reads 0.3911 V at ff_hot_low_wcs, 0.9 mV below
ctrl_vmid's window, and 0.3920 to 0.3937 V elsewhere.

Phase margin is 48.6 degrees at the least (ff_hot_low, VCTRL 0.2 V, beta 10) wherever
the loop is closed, and the bias starts within 0.87 us. The stretch row S22 misses with
wcs passives when hot (-9.9 dB at ff_hot_low_wcs and -8.9 dB at ff_hot_wcs), where the
first cut gave -12.6 and -11.8 dB. Why it moved was not looked at.
