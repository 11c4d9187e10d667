Bleed junction and its headroom
===============================

The bleed devices M7 and M8 and the replica are built from one unit cell
(``bleed_unit``): a PMOS of four 5 um fingers at L = 0.13 um whose source and drain sit on
the emitter node, in the WELL n-well, with its gate held off at VDD. Only its p+/n-well
junctions conduct. Its drawn p+ is given explicitly (5.3 um2 and 32.1 um of source,
3.8 um2 and 21.5 um of drain), so the kit's junction model sees the same area and
STI-edge length that the layout will draw. Each source node has 6 units and the replica
2, so the current ratio is a count of identical cells. The first cut had 24 and 8; the
design note on the negative rail gives the reason for the change.

Each forward junction also carries ``sub_pnp``, the vertical PNP that the p+ emitter,
WELL's n-well and the substrate form, which the kit's MOS model omits. Its collector
current is beta times the unit count times the ideal (diffusion) current of one unit, and
flows from the emitter to the silicon under the array. The emitter current is therefore
the kit's whole junction current plus beta times its ideal part. A PNP multiplies only
the holes that the emitter injects into its base, so the kit's recombination terms
(Shockley-Read-Hall and trap-assisted, ideality near 2) and the displacement current of
the depletion charge stay in the kit's units and are not multiplied. In mismatch runs
each instance also draws its own current scale and beta (design note on sub_pnp
mismatch); the scale now applies to the ideal part as well.

The ideal current is a law of V_EB and temperature written from the kit's own JUNCAP2
parameters of sg13_lv_pmos:

::

    I = I_s(T) (exp(V_EB / V_T) - 1)
    I_s(T) = sum of J_r x size x (T / T_r)^3 exp(E_g(T_r) / (k T_r) - E_g(T) / (k T))
    E_g(T) = E_g0 - 7.02e-4 T^2 / (T + 1108)

summed over the bottom and STI-edge terms. The kit computes the STI edge as the drawn
perimeter less one gate edge of its effective width (the finger's 5 um less twice its
wot of 15 nm) for each finger and junction.

.. list-table:: Kit parameters of the ideal current
   :header-rows: 1

   * - Quantity
     - Kit parameter
     - Value
   * - Bottom saturation current density at T_r
     - idsatrbot
     - 2.6746e-8 A/m2
   * - STI-edge saturation current density at T_r
     - idsatrsti
     - 1.1115e-15 A/m
   * - Gate-edge saturation current density
     - idsatrgat
     - 0
   * - E_g0, bottom and STI edge
     - phigbot, phigsti
     - 1.204 and 0.8186 eV
   * - Reference temperature T_r
     - trj
     - 21 C
   * - p+ area of one unit (source and drain)
     - as + ad
     - 9.1 um2
   * - STI edge of one unit
     - ps + pd less 8 x 4.97 um
     - 13.88 um
   * - Current above which the law goes on linearly
     - imax
     - 1.6551 mA

None of these changes with the process corner. The kit's corner library scales only
the junction capacitances (cjorbot, cjorsti, cjorgat), which set the depletion width
and with it the recombination current, so the ideal share of the kit's current moves a
little from corner to corner while the collector law does not. Cold the STI-edge term
carries about three quarters of the ideal current, at 27 and 85 C the bottom term 95 %
and more. The kit continues its exponential linearly above imax for each finger's
junction, and the law does the same above imax for the whole unit. Both lie far above
the 15 to 30 uA a unit that full bleed takes.

The law was first checked by hand against a copy of the kit's model files, under
build/, in which the recombination and tunnelling prefactors of sg13_lv_pmos (csrhbot,
csrhsti, csrhgat, ctatbot, ctatsti, ctatgat) were set to zero. One unit of that copy with
its gate on its emitter and the law differ by less than 0.001 % at every point of a DC
sweep from about 20 pA to 0.5 mA a unit at -40, 27 and 85 C.

Junction bench
--------------

The junction bench (``signoff sim signoff/txmixer.toml junction --corner
tt,ss_cold,ff_hot``, schematic) sweeps the 6-unit main side and the 2-unit replica at
-40, 27 and 85 C with sub_pnp in place at beta 2 and 10, with the gates at the corner's
VDD. V_EB is read at the base current of the 6-unit side, which is the kit's junction
current and does not depend on beta. The table gives the tt run; ss_cold and ff_hot
differ by 3 mV at most.

.. list-table:: V_EB in volts and local ideality, 6 units
   :header-rows: 1

   * - Base current
     - -40 C
     - 27 C
     - 85 C
   * - 0.5 uA
     - 0.773 / 1.00
     - 0.652 / 1.13
     - 0.494 / 1.51
   * - 2 uA
     - 0.801 / 1.00
     - 0.691 / 1.07
     - 0.554 / 1.30
   * - 5 uA
     - 0.820 / 1.00
     - 0.716 / 1.04
     - 0.589 / 1.20
   * - 15 uA
     - 0.842 / 1.00
     - 0.746 / 1.02
     - 0.628 / 1.12
   * - 45 uA
     - 0.864 / 1.00
     - 0.775 / 1.01
     - 0.665 / 1.07
   * - 60 uA
     - 0.870 / 1.00
     - 0.782 / 1.01
     - 0.675 / 1.06

The main-to-replica current ratio is exactly the unit ratio at all three temperatures and
both betas. For the collector the bench holds a reference junction of its own: the kit's
JUNCAP2 code (the psp103va model) at one unit's geometry with sg13_lv_pmos's ideal-current
parameters and its recombination and tunnelling terms off, so its current is the kit's
ideal part. sub_pnp's collector current equals beta times 6 times that current within
2.2e-5 % at 0.5, 60 and 150 uA (the last about full bleed), at all three temperatures,
both betas and all three corners (pnp_err_pct). The ratio of the reference to the kit's
own unit (ideal_pct) shows how much of the kit's current a PNP collects:

.. list-table:: Ideal share of the kit's junction current in %, tt (ss_cold and ff_hot)
   :header-rows: 1

   * - Base current, 6 units
     - -40 C
     - 27 C
     - 85 C
   * - 0.5 uA
     - 99.1 (99.2, 99.1)
     - 77.0 (78.5, 75.3)
     - 30.7 (33.2, 28.1)
   * - 5 uA
     - 99.7 (99.7, 99.7)
     - 91.9 (92.5, 91.2)
     - 66.7 (68.7, 64.4)
   * - 60 uA
     - 99.9 (99.9, 99.9)
     - 97.6 (97.8, 97.4)
     - 88.8 (89.6, 87.9)
   * - 150 uA
     - 99.9 (100.0, 99.9)
     - 98.5 (98.6, 98.3)
     - 92.8 (93.3, 92.2)

Cold, where the STI-edge term dominates, the reference and the kit's unit agree to
0.1 % from 60 uA up, which also ties the reference's parameters to the kit. Hot and at
low density, less than a third of the kit's current is ideal. The earlier
sub_pnp multiplied the whole current of a sense copy of one unit, which overstated the
bottom's conductance there and also multiplied the depletion charge's displacement
current (design review W9). The bench keeps these checks so that a replica drawn from
another cell, a PNP scaled by the wrong count, or a law that drifts from the kit's
parameters shows at once.

At 85 C and low density the kit's bottom-area recombination term raises the ideality.
With 24 units the array ran at 1.5 and more over the lower half of the span; with 6
units the same currents sit four times denser, where it stays near 1.1 to 1.3. The cost
is 28 mV more V_EB at -40 C, which the negative rail pays for.

Headroom at 1.08 V and -40 C
----------------------------

At ss_cold and full bleed at beta 2 the source nodes sit at 0.787 V and WELL at
-0.093 V, so the junctions carry about 0.88 V of V_EB. The buffer's output stage sinks
into VNEG at -0.207 V, which leaves it 0.114 V against the 0.05 V of the project row
well_headroom (ctrl bench, schematic, in the CI run of 88e9ce4 that the README names).
The first cut, without the rail,
stopped WELL at 8 mV and lost the top of the span (design note "ss_cold: no room for full
bleed").
