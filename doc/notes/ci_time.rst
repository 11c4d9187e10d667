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
resolve it, so range and tempco keep 25 ps. The 25 ps figure itself sits 0.18 dB below
the 12.5 ps one at 0.2 V and 0.06 dB above it at 0.6 V, so the range reads about 0.25 dB
high at tt, against margins of 3.6 dB or more. p1db with the 1 ns bound gave -8.52 dBm at
tt (signoff sim), where the CI run of the 25 ps bench gave -8.5 dBm.

A looser reltol is no way out. With reltol 1e-3 and the ctrl bench's 20 ns bound the
ring of the charge pump never started, because Gear integration over steps near its
period damps the oscillation, and the pump stayed off for the whole run.
