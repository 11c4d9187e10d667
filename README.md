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
ff_hot is ff, 1.32 V, 85 C, each with the passives at the matching extreme. Every figure
comes from `signoff run signoff/txmixer.toml` inside `.ci/run` on a clean clone of commit
f89dbb7, whose circuit is the present one (see Checking below): the rows' figures from
its build/signoff/txmixer/spec/values.csv, and supply current away from tt, the nominal
LO rows, 2 x LO and the substrate current from the conv records of the same run. Every
row still open stands in signoff/pending with its reason.

| Row (specification's limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Conversion gain at maximum control, beta 2 (at least 8 dB) | 17.05 dB | 16.33 dB | 18.81 dB | conv |
| Gain range 0.2 to 0.6 V, beta 2 / 10 (at least 30 dB) | 37.6 / 37.6 dB | 39.2 / 38.8 dB | 36.0 / 36.7 dB | range |
| Gain at maximum control, beta 10 (project row, at least 8 dB) | 18.0 dB | 16.8 dB | 20.2 dB | range |
| Mid-control gain shift, -40 and 85 C at 1.2 V (at most 4 dB) | 1.21 dB | 1.17 dB | 0.99 dB | tempco |
| Output P1dB at maximum gain, against the gain at -30 dBm drive (at least -18 dBm) | -7.7 dBm | -8.6 dBm | -7.3 dBm | p1db |
| Supply current (at most 12 mA at tt) | 7.50 mA | 5.30 mA | 10.13 mA | conv |
| Gain from a supply ramp (at least 8 dB) | 17.04 dB | 16.17 dB | 18.73 dB | function |
| S22 at 900 MHz (stretch, below -10 dB) | -16.1 dB | -10.4 dB | -19.9 dB | s22 |
| LO below the sideband, nominal devices | 40.1 dB | 32.1 dB | 54.8 dB | conv |
| LO below the sideband, untrimmed, worst of ten samples (at least 22 dB) | 24.1 dB (sample 4) | not run | not run | conv |
| 2 x LO at RFOUT against the wanted sideband | +5.3 dBc | +5.0 dBc | +2.0 dBc | conv |
| Current in the substrate return at full bleed, beta 2 | 0.21 mA | 0.19 mA | 0.26 mA | conv |
| WELL against the substrate under the array, beta 2 (project row, at least -0.3 V) | -0.208 V | -0.294 V | -0.135 V | ctrl |
| Loop error at either end of the span (project row, at most 2 mV) | 0.20 mV | 0.55 mV | 0.41 mV | ctrl |
| WELL above VNEG at full bleed, beta 2 (project row, at least 0.05 V) | 0.249 V | 0.131 V | 0.382 V | ctrl |
| Buffer phase margin, VCTRL 0.2 / 0.6 V (at least 45 degrees) | 62.0 / 61.6 | 64.6 / 60.6 | 57.4 / 59.6 | stab |
| Bias start-up from the supply ramp (at most 5 us) | 0.35 us | 0.41 us | 0.50 us | startup |
| VNEG within 10 % after the ramp (project row, at most 5 us) | 1.41 us | 1.35 us | 1.44 us | startup |
| Shunt's spare current at the rail bench's high load (project row, at least 25 %) | 30.9 % | 34.7 % | 29.1 % | rail |
| Bias start-up with the rail held (project row, at most 5 us) | 0.37 us | 0.42 us | 0.50 us | biasstart |

| Crossing row (limit) | Crossing | Figure | Bench |
|---|---|---|---|
| Gain range, beta 2 / 10 (at least 30 dB) | ff, 85 C, 1.08 V | 34.2 / 34.5 dB | range |
| Gain range, beta 2 / 10 (at least 30 dB) | ss, 85 C, 1.08 V | 37.2 / 37.6 dB | range |
| Gain at maximum control, beta 2 (at least 8 dB) | ff, 85 C, 1.08 V | 17.7 dB | range |
| Loop error, beta 2 (at most 2 mV) | ss, 85 C, 1.08 V | 0.76 mV | ctrl |
| WELL above VNEG, beta 2 (at least 0.05 V) | ss, 85 C, 1.08 V | 0.184 V | ctrl |
| VNEG within 10 % after the ramp, beta 2 (at most 5 us) | ss, 85 C, 1.08 V | 1.41 us | startup |
| Buffer phase margin at VCTRL 0.6 V, beta 2 (at least 45 degrees) | ss, 85 C, 1.08 V | 62.2 | stab |

The ten LO samples' gain spreads from 14.75 to 17.92 dB. The specification sets the
LO samples and the supply current at tt only; the supply current at ss_cold and ff_hot is
printed by the same conv runs and judged by no row.

On the present circuit well_forward_bias is met at the three corners (at ss_cold by 6 mV,
schematic, the CI run above), with the rebuilt control cell narrowing the span onto the
straight part of the gain curve. The small-signal sweep gmsweep reads the curve within
0.82 dB of its best straight dB line at every corner and at ff, 85 C, 1.08 V and ss, 85 C,
1.08 V, for beta 2 and 10, with ranges of 35.8 dB or more (schematic, make gm-sweep on the
circuit of 1d5f2c8, whose cells differ from the present ones in a comment only), where the
range bench's transients in the CI run above read 34.2 dB or more; the transient sweep of
the present circuit was begun and not finished (design note "Gain curve against a straight
dB line").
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
first cut's run is in the design note "Corner crossings of the first-cut circuit", and the
run of the circuit of b45d53b, before the rail's feed and the V-to-I tails changed, in
"Corner crossings of the circuit with the negative rail"; it has not run on the present
circuit.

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

`.ci/run` on a clean clone of f89dbb7 with shared/ beside it and an empty HOME, alone on
8 cores, passed. pytest passed 150 tests. `signoff run` ended SIGNOFF OPEN: the lock and
the planted start-up fault passed, and the spec check met 25 of its 28 items, all on the
schematic; the three open are gain_linearity and the two model agreement rows, which have
no bench until the Verilog-A model is built. The junction bench did not run, as no row
reads it. The run's time, which misses the aims, stands in ci_time in signoff/pending.
