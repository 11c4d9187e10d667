# txmix: 900 MHz dB-linear transmit up-mixer and driver

txmix is the transmit up-mixer and driver of a 900 MHz IEEE 802.15.4 radio in IHP SG13G2,
built on sg13_lv devices from one supply of 1.08 to 1.32 V. A PMOS transconductor turns the
differential baseband into current, a PMOS Gilbert quad switches it at the LO, a lumped LC
balun combines the two outputs, and a class-A cascode stage drives 50 ohm. The gain is set
by VCTRL between 0.2 and 0.6 V and is meant to be linear in dB over more than 30 dB.

The gain control is what sets the design apart. The transconductor's bleed devices sit in
an n-well (WELL) that the control loop drives. Pulling WELL down forward-biases their
p+/n-well junctions, which bleed current from the input pair's source nodes. A forward
junction has a conductance I_E/V_T, so the transconductance follows exp(V_EB/V_T). The
control loop forces a replica junction, built from the same unit cells, to sit
S (VCTRL - V_mid) T/T0 below the source nodes' midpoint, which makes the gain linear in dB
and flat over temperature. Each junction is also the emitter of a vertical PNP to the
substrate, which the kit's MOS model omits, so every bench carries our `sub_pnp` model at
each forward junction with beta 2 to 10.

At 1.08 V full bleed needs WELL below VSS, so the buffer's output stage sinks into VNEG,
a regulated rail at -V_mid/2 (about -0.2 V) from an on-chip charge pump (`txmix_rail`).

```
                 VCTRL
                   |
   +-----------+   v   +-------------+  WELL   +-------------------+ OUTP  +-----------+        +-----------+
   | txmix_bias|------>| txmix_ctrl  |-------->|    txmix_core     |------>| txmix_comb|------->| txmix_drv |--> RFOUT
   | const-gm  |  bias | PTAT V-to-I |<--------| I1, M1/M2, triode |------>| LC balun  |  RFIN  | cascode CS|    50 ohm
   | PTAT, Vmid|       | level shift |SCM, REP | pair, bleed array,| OUTN  +-----------+        | Ld, match |
   | start-up  |       | WELL buffer |         | replica, PMOS quad|                           +-----------+
   +-----------+       +-------------+         +-------------------+
     |     |  IRAIL, IPTR    ^  VNEG                ^   ^      ^   ^     SP, SN, REP: sub_pnp to the substrate
     |     +-----> +------------+                  BBP BBN    LOP LON
     |  VMID       | txmix_rail |  ring, cross-coupled pump, feed, shunt regulator
     +-----------> +------------+
     v  VBBCM
```

## Ports (cell txmix, cells/txmix.sp)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is ground and substrate |
| BBP, BBN | input | baseband, self-biased to VBBCM through 200 kohm |
| LOP, LON | input | LO, 0 dBm from 50 ohm, self-biased to 0 V through 2 kohm |
| VCTRL | input | gain control, 0.2 to 0.6 V; an open pin gives minimum gain |
| RFOUT | output | 50 ohm, AC-coupled |
| VBBCM | output | baseband common mode for a DC-coupled filter |

## Results

The table gives the figures of the present circuit on the schematic, with nominal devices
unless a row says samples. Typical is tt, 1.2 V, 27 C; ss_cold is ss, 1.08 V, -40 C;
ff_hot is ff, 1.32 V, 85 C, each with the passives at the matching extreme. Figures
marked (a) come from `signoff run signoff/txmixer.toml` inside `.ci/run` on a clean clone
of commit dabbcef, which was stopped before it ended (see Checking below); (b) from
`signoff sim` runs of the same circuit made while designing (design note on the negative
rail, section "Feed against the full-bleed load", and design note on the substrate
return); (c) from `signoff sim` of the same circuit at tt alone in this state of the
project (ctrl and biasstart, build/ of the working tree). Every row still open stands in
signoff/pending with its reason.

| Row (specification's limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Conversion gain at maximum control, beta 2 (at least 8 dB) | 17.1 dB (d) | 16.3 dB (d) | 18.8 dB (d) | conv |
| Gain range 0.2 to 0.6 V, beta 2 / 10 (at least 30 dB) | 44.6 / 43.8 dB (a) | 48.0 / 47.8 dB (a) | 36.7 / 35.5 dB (a) | range |
| Gain at maximum control, beta 10 (project row, at least 8 dB) | 20.8 dB (a) | 19.2 dB (a) | 21.9 dB (a) | range |
| Mid-control gain shift, -40 and 85 C at 1.2 V (at most 4 dB) | 0.96 dB (a) | 1.09 dB (a) | 1.04 dB (a) | tempco |
| Output P1dB at maximum gain (at least -18 dBm) | -7.1 dBm (a) | -8.4 dBm (a) | -6.6 dBm (a) | p1db |
| Supply current (at most 12 mA) | 7.48 mA (a) | 5.28 mA (a) | 10.07 mA (a) | conv |
| Gain from a supply ramp (at least 8 dB) | 20.4 dB (a) | 18.8 dB (a) | 21.9 dB (a) | function |
| S22 at 900 MHz (stretch, below -10 dB) | -16.1 dB (a) | -10.4 dB (a) | -19.7 dB (a) | s22 |
| LO below the sideband, nominal devices | 57.2 dB (a) | 59.1 dB (a) | 57.0 dB (a) | conv |
| LO below the sideband, untrimmed, worst of ten samples (at least 22 dB) | 26.2 dB (a, sample 6) | not run | not run | conv |
| 2 x LO at RFOUT against the wanted sideband | +1.4 dBc (a) | +2.0 dBc (a) | -0.8 dBc (a) | conv |
| Current in the substrate return at full bleed, beta 2 | 0.37 mA (a) | 0.28 mA (a) | 0.49 mA (a) | conv |
| WELL against the substrate under the array, beta 2 (project row, at least -0.3 V) | -0.208 V (e) | -0.294 V (e) | -0.135 V (e) | ctrl |
| Loop error at either end of the span (project row, at most 2 mV) | 0.20 mV (e) | 0.55 mV (e) | 0.41 mV (e) | ctrl |
| WELL above VNEG at full bleed, beta 2 (project row, at least 0.05 V) | 0.229 V (b2) | 0.120 V (b2) | 0.354 V (b2) | ctrl |
| Buffer phase margin, VCTRL 0.2 / 0.6 V (at least 45 degrees) | 62.5 (f) / 60.7 (e) | 65.1 (f) / 60.0 (e) | 58.7 (f) / 58.7 (e) | stab |
| VNEG within 10 % after the ramp (project row, at most 5 us) | 1.41 us (b2) | 1.22 us (b2) | 1.69 us (b2) | startup |
| Shunt's spare current at the rail bench's high load (project row, at least 25 %) | 30.9 % (b2) | 34.7 % (b2) | 29.2 % (b2) | rail |
| Bias start-up with the rail held (project row, at most 5 us) | 0.36 us (c) | 0.43 us (b3) | 0.50 us (b3) | biasstart |

| Crossing row at ss, 85 C, 1.08 V, beta 2 (limit) | Figure | Bench |
|---|---|---|
| Loop error (at most 2 mV) | 0.95 mV (b2) | ctrl |
| WELL above VNEG (at least 0.05 V) | 0.171 V (b2) | ctrl |
| VNEG within 10 % after the ramp (at most 5 us) | 0.41 us (b2) | startup |
| Buffer phase margin at VCTRL 0.6 V (at least 45 degrees) | 67.6 (b2) | stab |

(d) conv inside `.ci/run` on a clean clone of 3bdb1be, the present circuit; that run
had judged conv, the LO samples and was running range, tempco and p1db when the session
ended, so its other figures are not in this table. (e) ctrl and stab at VCTRL 0.6 V by
`signoff sim` on the present circuit (design note "Gain curve against a straight dB
line", section "Second attempt", and design note on the substrate return). (f) stab at
VCTRL 0.2 V on the second attempt with 1 pF across R_ls instead of the present 2 pF. The
rows marked (a), (b2), (b3) and (c) come from the circuit before the rebuilt control cell
and sub_pnp's ideal collector law, and were not run again on the present circuit by the
end of the session. (b1) ctrl on the circuit of 977e417, the substrate node with the
earlier rail and sub_pnp. (b2) ctrl, stab, startup and rail on the circuit of 73c10da, the new rail's feed
without the substrate node and the two-copy sub_pnp. (b3) biasstart on 5e40222, before the
rail's new bias ports. The stab runs of the present sub_pnp with the substrate node and
the earlier rail gave 53.6 and 48.9 degrees at VCTRL 0.2 V at tt and ff_hot.

On the present circuit well_forward_bias is met at the three corners (at ss_cold by
6 mV), with the rebuilt control cell narrowing the span onto the straight part of the
gain curve. The small-signal sweep gmsweep reads the curve within 0.82 dB of its best
straight dB line at every corner and at ff, 85 C, 1.08 V and ss, 85 C, 1.08 V, for beta
2 and 10, with ranges of 35.8 dB or more; the transient sweep of the present circuit
was begun and not finished (design note "Gain curve against a straight dB line").
gain_linearity and the model agreement rows wait on the Verilog-A model. The rest of
what is open is the rail's ripple and oxide margin, V_mid against beta, VCTRL above the
span, the spread of S, 2 x LO at the output, the layout, the model, the error budget,
the datasheet and CI time; signoff/pending lists each with its figures.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level txmix.sp |
| benches/ | ngspice testbenches, one a row group, and the corner crossings and the gain sweep run outside CI (crossings.toml, sweep.toml) |
| txmix/ | Python: coherent spectrum and spur measurement of the benches, loop gain from transient injections, summaries of the corner crossings and the gain sweep |
| signoff/ | the sign-off configuration, the copied limits and the open items (pending) |
| tests/ | pytest of the Python; faults/ holds the planted-bug patches |
| doc/ | design review table, junction and headroom notes, design notes (negative rail, rail block, V_mid, stability bench, crossings, gain line) |

## Checking

The project needs `signoff`, the machine's sign-off command, together with ngspice and the
IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints.

The test command is `make check`: pytest of the Python, then `signoff run` on every
configuration in signoff/. `.ci/run` installs the Python environment, runs the test command
and prints signoff/pending. One bench at one corner runs with `make sim BENCH=conv`
(`signoff sim`, nominal devices).

An operating point holds no charge pump, so no bench takes the rail's state from .op.
ctrl, startup and function start from a supply ramp. The coherent benches (conv, range,
tempco, p1db) and stab start from an operating point with VNEG, the pump node and one ring
node forced to their running values (.ic), and open their window once the loop has
settled. stab reads the loop gain from two transient injections, with a run without
injection taken off both (design note on the stability bench). Every bench drives the IP
from an ideal supply, so nothing couples through a supply impedance.

`make crossings` runs the shortest bench of each block once, outside CI, at ss_cold and at
five crossings of process, supply, temperature and passives, with at most CROSSINGS_JOBS
simulations at once (3 unless given). It writes build/crossings/summary.csv and fails if any run gave no figure. The
first cut's run is in the design note "Corner crossings of the first-cut circuit", the
present circuit's in "Corner crossings of the circuit with the negative rail".

`make sweep` runs the conv stimulus at nine control points from 0.2 to 0.6 V, at tt,
ss_cold, ff_hot and ff, 85 C, 1.08 V, for PNP beta 2 and 10, outside CI
(benches/sweep.toml), with at most SWEEP_JOBS simulations at once (2 unless given).
It prints each curve's worst deviation from the best straight dB line, writes
build/sweep/summary.csv and fails if any run gave no figure. SWEEP_CASES and SWEEP_BETAS
narrow it. The runs are in the design note "Gain curve against a straight dB line".

`make gm-sweep` is its small-signal companion: the transconductor's Gm at the same nine
points from operating points and .ac, with VNEG held and the LO static, a few seconds a
corner. It shows where the curve bends (level shift, loop error, Gm at 1 kHz and 5 MHz)
but reads the bottom of the span about 1 dB flatter than the transients.

`.ci/run` on a clean clone of dabbcef with shared/ beside it and an empty HOME (8 cores)
installed the environment and passed pytest, and its `signoff run` had finished conv
(with the ten samples), range, tempco, p1db, function and s22 and part of stab after
about an hour, when the session ended and the run was stopped. It shared the machine with
up to two design simulations, so its time is no measure. The rows it had judged were met
(figures marked (a) above). ctrl, startup, rail, junction, biasstart, the crossing rows
and the planted fault had not run in it, so their figures come from the design runs
named in the table. The commits after dabbcef change only comments, documents, the
Makefile and the sweep's Python. The planted start-up fault now reruns biasstart instead
of the whole-IP startup deck (design note on CI time), while the rail's new rows and its
slower bench add about 31 minutes of one thread, so CI's user time is not yet near the
130 minutes aimed at; ci_time in signoff/pending says so.
