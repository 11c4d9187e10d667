V_mid from a fractional bandgap
===============================

V_mid is the 0.4 V midpoint of the control span. The gain moves about 1 dB for every
10 mV of it, and the project row ctrl_vmid holds it to 0.392 to 0.408 V.

Cause. The first cut made V_mid from a constant-gm current into rppd less a PTAT trim.
The constant-gm current is delta-V over rsil, so V_mid scaled with the rppd to rsil
ratio, and the two resistors have separate corners and tempcos. The ctrl bench gave
0.3995 V at tt, 0.3725 V at ss_cold, 0.4332 V at ff_hot and 0.4172 V at ss devices with
bcs resistors and -40 C (schematic, ``signoff sim signoff/txmixer.toml ctrl --corner
tt|ss_cold|ff_hot`` and ``signoff sim benches/crossings.toml ctrl --corner
ss_cold_bcs``, with benches/crossings.toml taken from the crossings work).

Design
------

V_mid now comes from a junction voltage and a PTAT current, both turned into voltage
by rppd alone:

    V_mid = R_mid (V_EB / R_top + I_PTAT - I_gm)

The junction is four bleed units with their n-well on VSS, fed with 20 uA of PTAT
current, and a substrate PNP model sits on it as on every other forward junction.
R_top (115 kohm) runs from the junction to VMID and R_bottom (62 kohm) from VMID to
VSS, so R_mid is their parallel value. VMID also gets 5 uA of PTAT current, a copy of
delta-V over the rppd of the PTAT copy. Every current that sets V_mid is then a voltage
over rppd, so the rppd corner cancels, and the kit's junction model has no process
corner. R_top is sized so that the PTAT share cancels the junction's -1.7 mV/K.

We found one more term while tuning. The core's delta-V is not quite a weak-inversion
ratio. It rises by about 3 % when rsil is at its low corner, because the core then runs
more current. That alone moved V_mid by 7 mV between wcs and bcs resistors. A 1.5 uA
constant-gm sink on VMID (I_gm, delta-V over rsil) cancels it, since it grows with the
same corner. It is close to flat over temperature, so it only moves the level.

The cell has no amplifier and no new loop. The junction and the divider are passive
and follow the constant-gm core, so start-up is still the core's own.

Results
-------

Schematic, ctrl bench, PNP beta 2 (``signoff sim signoff/txmixer.toml ctrl --corner
C``, the crossing through benches/crossings.toml):

=========================== ========== ==========
Corner                      Before (V) After (V)
=========================== ========== ==========
tt, 1.2 V, 27 C             0.3995     0.4026
ss_cold, 1.08 V, -40 C      0.3725     0.3964
ff_hot, 1.32 V, 85 C        0.4332     0.3991
ff, 1.08 V, 85 C            not run    0.3973
ss, wcs, 1.08 V, 85 C       not run    0.3957
ss, bcs, 1.08 V, -40 C      0.4172     0.3966
=========================== ========== ==========

A hand-run operating point of the bias cell alone (ideal sinks on its outputs, outside
the benches) over -40, 0, 27, 55 and 85 C, 1.08 to 1.32 V and the four crossings of
ss and ff with wcs and bcs resistors gave 0.3938 to 0.4051 V. About 6 mV of that is
the bow of the junction over temperature and 2 mV is supply.

Start-up from the supply ramp (``signoff sim signoff/txmixer.toml startup --corner
C``) gave t_on_us of 0.36 at tt, 0.42 at ss_cold and 0.50 at ff_hot. With
tests/faults/bias_startup_open.patch applied to a copy, the same bench gave 6.9 us at
tt and 40 us (the whole run) at ss_cold, so the fault is still caught. The patch
applies unchanged.

Independence from the PNP's beta (tried, not in the cell)
---------------------------------------------------------

The junction's emitter current is 1 + beta times its well current, because the substrate
PNP takes beta times the well current to the substrate. With a fixed 20 uA feed its V_EB
therefore fell by V_T ln((1 + beta)/3) from beta 2 to beta 10, and V_mid with it by
R_mid/R_top (0.345) times that: 12 mV at tt, 9 mV at ss_cold and 16 mV at ff_hot.

A feed that follows 1 + beta takes that out. We built one in a branch of the bias cell
and ran it in the whole IP, but it is not in the cell: it adds a loop that has no
stability bench in the sign-off configuration, and as a change of the bias architecture
it waits for a review by someone who had no part in it. The circuit was as follows. A
sense junction (one bleed unit, its own n-well and its own substrate PNP) has its well
on an NMOS sink of about 1.6 uA PTAT, copied from the PTAT diode. A PMOS pair compares
that well with a 50 mV PTAT reference (2.5 uA PTAT into 20 kohm of rppd) and sets the
gate betagate of the sense junction's feed, so the loop settles where the sense
junction's well current equals the sink's. The V_mid junction's feed hangs on the same
gate at four times the width, so its well current is four times the sink's whatever the
beta, less the share of R_top's current that reaches the well. The loop's only high-
impedance node is the sense well, which carries 10 pF. The loop's offset does not
matter, since only the sink's current and the feed's ratio set the junction's current.

The sense well must sit high enough for the sink to stay saturated and low enough that,
at -40 C and 1.08 V, the sense junction's emitter still leaves its feed some V_DS. It
sits at 0.12 to 0.23 V, and the feed keeps 85 mV at ss_cold and beta 2, where it is close
to triode. That shows as supply dependence there: a 50 mV drop of the supply below
1.08 V raises V_mid by 2.7 mV at ss_cold and beta 2 (bias cell alone, hand run). At the
hot end the sink runs close to triode at beta 10 and passes about 16 % less current, which
is most of the 1.5 mV that is left there.

Results of that branch. Whole IP on the schematic with the rail of the time, ctrl bench
(``signoff sim signoff/txmixer.toml ctrl --corner C``, and ``--at pnp_beta=10``), outside
CI:

=========== ============================ ============================ ==============
Corner      V_mid before, beta 2 / 10    V_mid after, beta 2 / 10     Change (mV)
=========== ============================ ============================ ==============
tt          0.3990 / not run             0.3990 / 0.3989              -0.1
ss_cold     0.3937 / not run             0.3940 / 0.3949              +0.9
ff_hot      0.3941 / not run             0.3943 / 0.3927              -1.5
=========== ============================ ============================ ==============

The figures before are from the CI run of 88e9ce4 (tt and ss_cold) and from
``signoff sim signoff/txmixer.toml ctrl --corner ff_hot`` on that circuit. At beta 10 the
whole IP with the rail was not run before the change, and the bias cell alone stands in
for it below. The figures after at beta 10 and at ff_hot, beta 2 come from runs whose WELL
buffer had a 4 um follower and a halved output NMOS, a variant that was not kept (design
note on the negative rail). The buffer does not load VMID, and the kept circuit gave the
same V_mid at beta 2 at tt (0.39898 V in both).

The bias cell alone (hand-run operating points with ideal loads on its outputs, outside
the benches) gave changes from beta 2 to 10 of -0.1 mV at tt, +0.9 mV at ss_cold, -1.6 mV
at ff_hot, -1.8 mV at ff, 85 C, 1.08 V, -1.4 mV at ss, 85 C, 1.08 V, +1.0 mV at tt, -40 C
and -1.5 mV at tt, 85 C, against -12.0, -8.9, -16.3, -16.3, -16.2, -8.9 and -16.3 mV with
the fixed feed. A 0.2 uA step into the sense well settled within 0.4 to 1.6 us with no
overshoot at tt, ss_cold and ff_hot, beta 2 and 10 (same deck, transient).

The feed costs supply current that grows with beta. The two feeds, the sense loop and its
reference draw 37 uA at beta 2 and 104 uA at beta 10 at 27 C, against the 20 uA of the
fixed feed.

Open points
-----------

V_mid in the cell still falls with beta: at beta 10 the ctrl bench gave 0.3906 V at tt,
0.3875 V at ss_cold and 0.3827 V at ff_hot (``--at pnp_beta=10``, before the branch above),
12 to 16 mV below beta 2. The ctrl_vmid row runs at beta 2, where the design is centred.
The beta-following feed above closes this once its loop has a stability bench. A review
of the feed from this description (W1 to W5 of the design review) asks for its netlist
in the project, a start-up check of V_mid itself, a sink that stays saturated when hot,
and ctrl_vmid at beta 10, since at ff, 85 C, 1.08 V the note's own figures add up to
about 0.391 V there. Its costs are 17 to 84 uA of supply, a 10 pF capacitor and a
feed close to triode at ss_cold.

The V-to-I of txmix_ctrl is not changed here. At ss devices, bcs resistors and -40 C
range gave 6.5 dB at beta 2 (gain -8.6 dB at VCTRL 0.2 V and -2.1 dB at 0.6 V) and
14.9 dB at beta 10 before this change, and 6.3 dB (-8.5 and -2.1 dB) and 14.6 dB after
it (``signoff sim benches/crossings.toml range --corner ss_cold_bcs``). Centring V_mid
therefore did not move the low end.

A hand-run DC sweep of the bias cell and txmix_ctrl with REP and SCM held at 0.81 V
(outside the benches) shows that the shift does compress there. Its slope at VCTRL
0.2 V and 0.6 V is 0.20 and 0.19 V/V against 0.28 at the centre, and it saturates
about 50 mV past either end. When cold the PTAT tails shrink to 4.3 uA while the
current that the span needs does not. At the top the tail xpta has 0.08 V of V_SD at
VCTRL 0.6 V and 1.08 V. At the bottom xva sits close to triode against the 0.4 to
0.5 V of its NMOS diode, which also shows at ff, 85 C (slope 0.24 at 0.2 V against
0.36 at the centre). The shift at VCTRL 0.2 V is still -49 mV against about -54 mV
unclipped, which is worth some 2 dB of gain at -40 C, not the 14 dB that the range
misses by at the low end. The rest of the collapse has another cause that was not
found in this work.
