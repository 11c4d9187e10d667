Design review of the txmix plan
===============================

The plan was read against the specification before design work, once for ordinary
operation, once at limits and mode changes, once against its budgets and once with no
particular focus. Every finding below was shown by hand calculation from the plan and
the kit's model files, and the plan was corrected. The last column names the run or test
that shows the fault if it comes back. C1 comes from a second reading of the plan.

R17 to R23 come from a review of the first cut (its netlists, benches, a clean CI run and
runs at fast, hot and low supply), R24 to R28 from a review of the ways out that the
first cut left open, worked by hand against its operating points. V1 to V10 come from a
review of the negative rail as first proposed, by a reviewer who had no part in it and
who built the proposal in a scratch copy and simulated it. The rail was changed for each
of them before it was built. W1 to W5 come from a review of the beta-following feed for
V_mid that the V_mid design note describes, by a reviewer who had no part in it, worked by
hand from the note and the cells with no simulation. The feed is not in the cell, and
each finding is to be met when it is built.

R29 to R35 come from a review of the circuit once the corners had closed, by a reviewer
who had no part in it, with runs of the CI records and hand runs of copies of the decks.
W6 to W13 come from a review of the first attempt at a straighter gain curve (design
note "Gain curve against a straight dB line") by a reviewer who had no part in it, who
ran scratch copies of the proposal's cells. The attempt was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - S = 0.25 gave a 33.6 dB junction span; with the rsil/rppd slope spread the range
       came to 28.4 dB at ff_hot.
     - serious
     - S raised to 0.30 in the plan; the built shift runs at about 0.35 because the
       non-ideal junction current flattens the bottom of the span at beta 10.
     - gain_range at every corner and both betas; gain_linearity (model, pending)
   * - R2
     - I1 mismatch three times its budget, so the worst of ten samples failed 22 dB of
       LO rejection in most seed sets.
     - serious
     - 1.2 mA a side for a higher G_j,max; I1 in 16 instances a side at L = 2 um behind a
       cascode; M1/M2 in 8 instances at L = 0.5 um.
     - lo_leakage over ten samples, with offset_mv printed by conv
   * - R3
     - A delta-V current through rsil is flat, not PTAT, so mid-control gain moved
       4.5 dB at -40 C.
     - serious
     - txmix_bias copies its delta-V onto rppd; that PTAT current feeds the replica
       junction and the driver.
     - gain_mid_temp (tempco)
   * - R4
     - V_mid had no source; 10 mV of V_mid is about 1 dB of gain.
     - serious
     - txmix_bias makes V_mid from its currents into rppd.
     - ctrl_vmid (project row on ctrl.vmid_v); gain_mid_temp
   * - R5
     - The STI-edge junction current grows about fifty-fold from 21 to -40 C relative
       to the bottom term, so an area-ratioed replica moved the mid gain by more than
       10 dB.
     - serious
     - Replica built from the bleed unit cell itself, ratio set by unit count; sub_pnp
       copies the kit's whole junction current of the same cell.
     - junction bench (ratio and PNP check at -40, 27 and 85 C); gain_mid_temp
   * - R6
     - About 0.6 pF of device capacitance on each source node bent the bottom of the
       range by 1.8 to 3 dB at 5 MHz.
     - serious
     - C_S budgeted from the device sizes; higher transconductor current raises
       G_j,min.
     - gain_range (range prints both ends)
   * - R7
     - 1 fF of LO-to-output capacitance imbalance alone gives about -25 dBc.
     - serious
     - Both LO lines pass each output equally in the drawn core; budget 0.3 fF.
     - lo_leakage on the extracted core (pending with the layout)
   * - R8
     - A 5 % band around a run's own final value passed a dead bias cell.
     - serious
     - t_on_us is measured against the operating point from an .op with .nodeset;
       a run that ends away from it prints the run length.
     - bias_startup; planted fault bias_startup_open
   * - R9
     - The kit has no junction mismatch and every sub_pnp shared one beta, so the ten
       samples could not see bleed-pair error.
     - serious
     - Each sub_pnp draws its own current scale (0.3 %) and beta (1 %) in mismatch runs,
       read off kit resistor ratios that are exactly 1 in a nominal run.
     - lo_leakage; make pnp-draw (design note on sub_pnp mismatch)
   * - R10
     - The buffer's output NMOS fell into triode with WELL near 0.05 V at ss_cold, so
       V_EB was off by 2.5 to 4.5 mV at the top of the span.
     - serious
     - Output NMOS in weak inversion, first stage with high gain.
     - ctrl_veb_error, well_headroom, ctrl_stability at both ends, gain_range at ss_cold
   * - R11
     - CI time of about 180 CPU minutes, and a slow supply ramp at LO time steps.
     - minor
     - LO starts after the bias settles; p1db uses three drive steps.
     - CI run time in the README
   * - R12
     - Each junction swings 8 to 10 mV, which gives up to 0.27 dB of expansion.
     - minor
     - Stated in the plan; the model's compression term allows expansion.
     - p1db; one range run at -40 dBm outside CI (not run yet)
   * - R13
     - MIM spread of 10 % detunes a Q = 10 tank by 4.7 %, 2.8 dB of loss.
     - minor
     - Combiner and match centred across the MIM corners.
     - conv_gain_max at ss_cold and ff_hot
   * - R14
     - Up to 0.4 mA of PNP collector current went into an ideal ground.
     - minor
     - sub_pnp returns its collector through a substrate resistance; conv prints
       isub_ma.
     - conv (isub_ma)
   * - R15
     - 0.1 V across I1 is only 3.2 V_T at 85 C.
     - minor
     - VBBCM sets the I1 and cascode headroom from a PTAT voltage.
     - gain_range at ff_hot; crossing at ss, 85 C, 1.08 V (open item crossings)
   * - R16
     - The quad's offset share was overstated.
     - minor
     - Quad share cut to 0.05 mV, devices near 10 um2.
     - lo_leakage
   * - C1
     - The replica junction had two owners, no emitter port and no substrate PNP, so
       at beta 2 it would be sized three times too small and lose 8 dB of gain on
       silicon.
     - serious
     - The replica sits only in txmix_core, its emitter REP is a port to txmix_ctrl,
       and cells/txmix.sp hangs a sub_pnp on it with the same beta, scaled by its unit
       count.
     - gain_range at beta 2 and 10; conv_gain_max; junction bench
   * - R17
     - At ff, 85 C and 1.08 V the input pair had 40 mV of V_SD, squeezed between I1 and
       the quad's V_SG, and the gain range fell to 17.7 dB (beta 2) and 17.2 dB (beta 10).
     - serious
     - The quad's n-wells sit on their own common sources, which removes the quad's
       body effect and lowers its V_SG by about 0.2 V; the quad is three times as wide.
     - project rows gain_range_low_supply and conv_gain_low_supply (ff_hot at 1.08 V);
       crossings note
   * - R18
     - Full bleed at ss_cold needs WELL 36 mV below VSS, and the buffer stopped at 8 mV.
     - serious
     - The buffer's output stage sinks into a regulated rail VNEG near -0.2 V from an
       on-chip charge pump (txmix_rail).
     - the ss_cold rows; well_headroom (WELL above VNEG)
   * - R19
     - The loop sets a voltage step across the junctions, and their ideality of 1.5 to
       1.7 at low density when hot cut the range to 27.5 and 22.4 dB at ff_hot.
     - serious
     - Six bleed units a side and two in the replica instead of 24 and 8, so every
       junction runs four times denser, and S raised to about 0.40. The rail pays for
       the extra V_EB when cold.
     - gain_range at ff_hot and at ff, 85 C, 1.08 V, both betas
   * - R20
     - The schematic's worst of ten LO-leakage samples was 21.9 dB, with no room for
       the layout.
     - serious
     - The offset was split by device group (design note on the LO leakage split, run on
       the first-cut core): the quad's length error leaks LO past the switches
       (0.37 mV), against the 0.05 mV that R16 assumed, and the assumed beta error of
       the junctions gives 0.33 mV. On the present core the quad gave 0.38 mV, and each
       quad device is now 12 units, one instance each as the array will be drawn, which
       averages the kit's per-instance length draw (worst of ten 24.2 dB on the schematic,
       CI run of a31927b). The junction
       term is not mended; no device of the core moves it.
     - lo_leakage; the LO part of txmix/budget.py
   * - R21
     - V_mid followed the rppd to rsil ratio, 0.373 V at ss_cold and 0.433 V at ff_hot.
     - minor
     - V_mid from a ratio of like resistors (design note on V_mid).
     - ctrl_vmid
   * - R22
     - The combiner's 212 nH and 150 nH and the driver's 34 nH are beyond an on-chip
       spiral at 900 MHz.
     - minor
     - The datasheet lists every coil, its Q and where it sits.
     - datasheet (open item)
   * - R23
     - The bleed units tied their gate to the emitter, so the triode role sat only in
       the fixed-bias pair.
     - minor
     - The gates are held off at VDD. A conducting channel would add a link between the
       source node and SCM that the control does not set, so the fixed-bias triode pair
       keeps that role; the reason stands in cells/bleed_unit.sp.
     - junction bench; gain_range
   * - R24
     - No sizing of I1 fits two saturated devices into the 0.188 V that full bleed
       leaves at ss_cold.
     - serious
     - Negative rail for the buffer's output stage, I1 kept at its density.
     - the ss_cold rows, well_headroom
   * - R25
     - At 1.08 V and 85 C the stack needs about 1.26 V, so the pair sits in triode and
       its gate-drain capacitance carries the baseband past the degeneration.
     - serious
     - Quad body tied to its common source and three times as wide (R17). The reviewer
       of the rail found this cheaper than biasing the quad gates from the rail.
     - gain_range_low_supply
   * - R26
     - Once the pair has its room, WELL runs out hot as well (source nodes near 0.64 V
       against a full-bleed V_EB of 0.63 to 0.65 V).
     - serious
     - The rail serves both ends.
     - well_headroom at ff_hot and at 1.08 V
   * - R27
     - Current-ratio control would need S near 0.28 and the real 2.2 to 2.7 pF of
       source-node capacitance.
     - serious
     - Not taken: denser junctions closed the hot range with voltage control. The
       source-node capacitance is cut instead, with I1's cascodes at half width and the
       bleed gates off the emitter node.
     - gain_range at every corner
   * - R28
     - Current-ratio control moves the replica pole to about 2 MHz at the bottom of the
       span.
     - serious
     - Not applicable while the control stays voltage-ratio (R27).
     - ctrl_stability at VCTRL 0.2 V
   * - V1
     - The first rail concept held VNEG at only -86 mV at ss_cold with 277 uA of well
       current, 19 mV below WELL: its set point (a constant-gm current into rsil) shrank
       when cold, a 200 ohm filter dropped 53 mV, and the pump gave less than claimed.
     - serious
     - VNEG is set by an rhigh divider from V_mid and held after the feed by an error
       amplifier and a shunt; the pump and feed are sized for the measured load with
       margin at ss_cold.
     - well_headroom (WELL above VNEG) and ctrl's vneg_v at every corner; rail bench
   * - V2
     - Hot at 1.08 V the same set point collapsed to about -0.1 V, so the pair got only
       0.164 V of V_SD.
     - serious
     - Set point from a resistor ratio (V1). The pair's room no longer depends on the
       rail, because the quad's body is tied to its source (R25).
     - ctrl at ff_hot and at the crossings; gain_range_low_supply
   * - V3
     - With the follower's sink re-referred to the rail through a VSS-side bias, the
       output gate could not fall far enough when hot, and the loop error at
       VCTRL 0.2 V reached 56 mV at ff, 85 C, 1.08 V.
     - serious
     - The sink is mirrored from a diode that sits on VNEG. That alone left 68 to 98 mV
       of error at ff_hot, because the output NMOS, with its source below its body,
       leaked more than the pull-up. The devices on VNEG now sit in an isolated p-well
       on VNEG, the sink carries 40 uA and the pull-up 60 uA: 4.2 mV at ff_hot and 1.0
       and 1.2 mV at tt and ss_cold (hand runs of ctrl).
     - ctrl_veb_error at both ends; ctrl_stability at VCTRL 0.2 V
   * - V4
     - Switches with their gate on VDD and their source on the rail saw up to 2.4 V
       of gate voltage at ff_hot, against 1.2 V thin oxide.
     - serious
     - Cross-coupled pump: every gate pair sees at most one clock swing, and the pump
       node's devices sit in an isolated p-well on that node.
     - rail bench (largest voltage across any oxide, printed at every corner)
   * - V5
     - An operating point holds no pump, so .op put the rail 0.3 to 0.5 V above VSS,
       and the AC stability bench and every bench started from .op saw a wrong state.
     - serious
     - stab measures the loop gain from two transient injections at the running point
       (Middlebrook's combination of a series voltage step and a shunt current step);
       startup takes the rail's target from its set point; the coherent benches start
       with VNEG at its running value (.ic) and conv prints WELL's drift in the window.
     - stab (checked against the AC method on the same circuit with a fixed -0.2 V rail
       in a scratch copy: 62.2 against 62.5 degrees and 77.5 against 77.5 degrees at tt);
       conv well_drift_mv
   * - V6
     - A 400 MHz ring inside the 30 us control and start-up transients would cost about
       40 CPU hours in CI.
     - serious
     - Current-starved ring with slow edges and the pump at half its clock, 14 to
       20 MHz over the corners; ctrl runs 9 us in all and startup 6 us after each
       ramp.
     - CI run time in the README, design note on CI time
   * - V7
     - The ripple and filter figures were wrong: an NMOS capacitor at 0.2 V is far
       below its inverted value, and the RC took 20 times off at 800 MHz, not 50.
     - minor
     - Capacitors are MIM or devices held in inversion; ripple is measured.
     - rail bench (ripple_mv)
   * - V8
     - The area was understated by three to four times.
     - minor
     - The rail's note states the capacitor area of the built circuit.
     - design note on the rail
   * - V9
     - The spur search window missed LO plus and minus twice the pump frequency, and an
       ideal VDD hides any coupling through the supply.
     - minor
     - conv searches 0.1 to 2 GHz. The supply path is not covered: every bench uses an
       ideal supply, which the datasheet states.
     - conv spur_dbc
   * - V10
     - well_headroom asked WELL itself to stay 50 mV above VSS, which the rail design
       must break by intent.
     - minor
     - The row now reads WELL above VNEG, and a project row bounds WELL's forward bias
       to the substrate at 0.3 V.
     - well_headroom, well_forward_bias
   * - W1
     - The feed's netlist is in no file of the project, so none of its figures (the
       0.4 to 1.6 us step, 37 and 104 uA, the residual changes with beta) can be run
       again, and its stability and start-up are not shown.
     - serious
     - The feed lands as a netlist with a bench that breaks its loop at the sense well,
       at -40 and 85 C, beta 2 and 10, ss_cold, ff_hot and ff, 85 C, 1.08 V.
     - vmid_beta (pending); a stability bench of the feed, to be written with it
   * - W2
     - With the feed off, V_mid falls to (5 uA PTAT - 1.5 uA) x 62 kohm, 0.15 to 0.28 V,
       while the startup bench reads only the bias core's current and VNEG against that
       same V_mid, so a dead feed passes start-up.
     - serious
     - startup must read V_MID against its operating point after both ramps, and a
       planted fault must hold the feed's gate at VDD.
     - vmid_beta (pending)
   * - W3
     - At ff, 85 C, 1.08 V and beta 10, V_mid comes to about 0.3907 V by adding the
       note's figures (0.3925 V at beta 2 with the feed, less 1.8 mV from beta 2 to 10),
       below the 0.392 V of ctrl_vmid, which runs at beta 2 only.
     - minor
     - Keep the sink saturated (W4) and centre V_mid again; run ctrl_vmid at beta 10 and
       at that crossing.
     - vmid_beta (pending)
   * - W4
     - The junction's current does not hold whatever the beta: R_top's share alone
       moves V_mid by +1.5, +1.2 and +0.8 mV from beta 2 to 10 at -40, 27 and 85 C, and
       the note's own residuals imply a sink that loses current already at 27 C. Pair
       offset then moves V_mid by up to 0.05 mV per mV when hot.
     - minor
     - Size the sink to stay saturated at the lowest well level, and match R_top's
       share on the sense side.
     - ctrl at beta 10 with an offset in series with one pair input (to be run)
   * - W5
     - The 39 to 60 mV PTAT reference against a sense well at 0.12 to 0.23 V leaves 60 to
       190 mV across a weak-inversion pair, which is then far from balance, unless the
       note leaves out a level shift.
     - minor
     - Give the pair and its operating point in the netlist and the note.
     - as W1
   * - R29
     - At full bleed the PNPs put 0.37 to 0.42 mA into the substrate at beta 2, returned
       through a fixed 50 ohm, and WELL's n-well had no junction to the substrate, so no
       bench could see the substrate rise or WELL's n-well forward-bias.
     - serious
     - Tap plan, local substrate node ARRAYSUB with its derived return (1.18 kohm) and
       WELL's n-well junction (design note on the substrate return); well_forward_bias
       reads WELL against ARRAYSUB. It now misses: -0.39 V at tt, -0.55 V at ss_cold,
       -0.32 V at ff_hot against -0.3 V. Taps cannot close it.
     - well_forward_bias (pending)
   * - R30
     - The rail's feed was 42 times a constant-gm current while its load, the base
       current at full bleed, follows the PTAT replica current, and the V-to-I tails lost
       V_SD at 1.08 V; at ss, 85 C, 1.08 V the shunt kept 0.85 uA.
     - serious
     - Feed with a PTAT part from the bias cell, V-to-I tails in weak inversion on their
       own PTAT input (design note on the negative rail).
     - rail_shunt_spare; ctrl, startup and stab rows at ss, 85 C, 1.08 V
   * - R31
     - The rail bench fed IREF from an ideal 10 uA and loaded the rail below the IP's
       full-bleed load, so it could not see the limit.
     - serious
     - The rail bench takes IREF from the bias cell and the IP's worst full-bleed load
       with margin.
     - rail_shunt_spare
   * - R32
     - CI took 248 minutes of user time, with no room for the layout and the model on a
       machine of 2 cores.
     - serious
     - The start-up fault reruns a short bench of the bias cell (biasstart, about 45 s
       for three corners instead of 416 s of whole-IP runs); the rest is open.
     - ci_time (pending), CI time in the README
   * - R33
     - 2 x LO leaves RFOUT above the wanted sideband, and at VCTRL 0.2 V the two sidebands
       differ by 2.1 to 4.6 dB.
     - serious
     - Open. conv and the sweep print 2 x LO against the wanted sideband (lo2_dbc).
     - output_harmonics (pending); make sweep
   * - R34
     - conv reads ss_cold before the loop has settled (LO rejection 34.6 to 65.5 dB in
       windows ending 0.8 to 1.4 us).
     - moderate
     - Open for conv. The sweep bench reads two windows ending at 1.2 and 1.4 us and
       prints the change between them.
     - make sweep (drift_db)
   * - R35
     - The gain deviates from the best straight dB line by 1.65 to 2.17 dB on
       transistors.
     - serious
     - make sweep and gmsweep measure it; sub_pnp no longer multiplies its sense copy's
       displacement current; a first attempt on the V-to-I reached 1.30 dB on gmsweep
       but failed W6 and was not built.
     - gain_linearity (pending), make sweep
   * - W6
     - The first attempt takes the buffer loop's phase margin at VCTRL 0.2 V to 36.0,
       42.5, 32.7 and 29.8 degrees (tt, ss_cold, ff_hot, ff_hot at beta 10): a pole at Y
       from the larger xrls against the drains of the wide xpty and xptr.
     - serious
     - Done in the second attempt with 2 pF across R_ls rather than light sources
       (Y's and REP's sources stay wide on the tails' mirror for the offset): 60.7, 60.0
       and 58.7 degrees at VCTRL 0.6 V at tt, ss_cold and ff_hot, 58.2 to 63.6 degrees
       at the three 85 C, 1.08 V crossings (stab, schematic, design note "Gain curve
       against a straight dB line", section "Second attempt"); 0.2 V read 58.7 degrees
       or more with 1 pF and is read again by the sign-off run. Not run at beta 10.
     - ctrl_stability
   * - W7
     - At ss, 85 C, 1.08 V the first attempt deviates by 1.76 and 1.80 dB (beta 2 and
       10), which its sweep left out.
     - serious
     - The second attempt's gmsweep covers every corner and both hot crossings at beta 2
       and 10 (0.82 dB at worst); the passives crossings were not swept.
     - make sweep, gmsweep
   * - W8
     - The V-to-I is not linear when hot (shift steps 13.4 to 21.9 mV at ff_hot) and most
       of the offset is the NMOS mirrors' Early effect: xna at 0.41 V leaves xva 49 mV of
       V_SD at 0.2 V and the copies 0.07 to 0.2 V off their diodes' V_DS.
     - serious
     - Done in the second attempt: copies cascoded from a gate that stacks a copy
       cascode's V_GS on a diode's, within 10 to 20 mV of their diodes; xva keeps 0.25 to
       0.31 V of V_SD at 0.2 V; the centring moved into the replica's current.
     - gmsweep shift_mv at every corner
   * - W9
     - About half of the kit's junction current at the bottom of the span at 85 C is
       recombination, which sub_pnp multiplies by beta, overstating G_j there by 2.0 to
       5.1 dB; the two-copy collector cancels only 76 to 89 % of the displacement current
       and reads the DC current 2.1 to 3.6 % low when hot.
     - serious
     - Done. The collector is beta times the kit's ideal (bottom and STI-edge) junction
       current, a B-source of V_EB and temperature from the kit's JUNCAP2 parameters,
       with the mismatch draws kept and no sense copy. The junction bench reads it
       within 2.2e-5 % of beta times a reference of the kit's JUNCAP2 code with its
       recombination off, from 0.5 to 150 uA, -40 to 85 C, tt, ss_cold and ff_hot
       (``signoff sim signoff/txmixer.toml junction --corner tt,ss_cold,ff_hot``).
       gmsweep at beta 2 / 10 went from 1.75 / 1.72, 2.85 / 2.77 and 1.68 / 1.76 dB to
       1.69 / 1.43, 2.82 / 2.60 and 1.47 / 1.23 dB at tt, ss_cold and ff_hot (design
       note "Gain curve against a straight dB line").
     - junction (pnp_err_pct, ideal_pct)
   * - W10
     - An over-driven VCTRL does not bound the bleed: at ff_hot the shift reaches 277 mV
       at VDD, the bleed takes all of I1 from 0.7 V, and with the real rail VNEG rises to
       +85 mV; the present circuit also loses the rail at ff_hot.
     - moderate
     - Open. On the second attempt, operating points with VNEG held draw 0.90 mA from
       VNEG at VCTRL 0.7 V and 2.1 mA from 0.8 V up at ff_hot, against a feed of about
       0.4 mA, and the transconductance falls 21 dB from 0.6 to 0.8 V. A clamp or a
       bounded WELL sink is still to be built; listed in signoff/pending.
     - ctrl at VCTRL = VDD (to be written)
   * - W11
     - The first attempt raises the full-bleed current per unit by 39 % at ff_hot, the
       well current from 330 to 405 uA and the substrate current from 387 to 536 uA.
     - moderate
     - The second attempt carries less: 212, 187 and 263 uA in the substrate return at
       full bleed, beta 2, at tt, ss_cold and ff_hot, against 374, 267 and 553 uA on the
       cell of 38491bd with the same sub_pnp (ctrl, schematic, design note on the
       substrate return). rail_shunt_spare is read again by the sign-off run.
     - rail_shunt_spare, well_forward_bias
   * - W12
     - The kit's statistical model draws rhigh, rsil and rppd independently, so sigma(S)
       is 5.7 %; rhigh alone at its worst case takes the range at ff, 85 C, 1.08 V,
       beta 10 from 33.2 to 30.0 dB.
     - moderate
     - Open. The second attempt's S is rsil over two thirds rppd and one third rhigh;
       taking the kit's corner spreads (rsil 14 %, rppd 10 %, rhigh 25 %) as 3 sigma of
       independent draws gives 17.6 % on S, against which the smallest range on gmsweep,
       35.8 dB at ff, 85 C, 1.08 V, beta 2, would fall to about 29.5 dB if it scaled with
       S. No split run was made; listed in signoff/pending.
     - gain_range rows; a split run outside CI
   * - W13
     - Figures of the proposal that the runs do not bear out: rhigh at 8 um is 26.2 kohm,
       the sweep and the transient differ by 1.0 dB at the bottom step at tt, the
       exploratory collector had no mismatch draws.
     - minor
     - Corrected in the design note; the built sub_pnp keeps its draws.
     - junction
