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

Every figure below comes from `signoff run signoff/txmixer.toml` inside `.ci/run` on a
clean clone of commit 316512d, simulated on the schematic (no layout is drawn yet), with
nominal devices unless a row says samples. Typical is tt, 1.2 V, 27 C; ss_cold is ss,
1.08 V, -40 C; ff_hot is ff, 1.32 V, 85 C, each with the passives at the matching
extreme. A row still open stands in signoff/pending with its reason. The first cut's
figures are in the design notes.

| Row (specification's limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Conversion gain at maximum control, beta 2 (at least 8 dB) | 20.4 dB | 20.3 dB | 21.3 dB | conv |
| Gain range 0.2 to 0.6 V, beta 2 / 10 (at least 30 dB) | 44.4 / 40.7 dB | 47.6 / 43.3 dB | 36.9 / 35.0 dB | range |
| Mid-control gain shift, -40 and 85 C at 1.2 V (at most 4 dB) | 0.23 dB | 0.03 dB | 0.61 dB | tempco |
| LO below the sideband, nominal devices | 54.3 dB | 34.6 dB | 49.2 dB | conv |
| Largest tone off the mixer's products, against the sideband | -48.8 dBc | -46.7 dBc | -44.9 dBc | conv |
| Gain at maximum control, beta 10 (project row, at least 8 dB) | 20.8 dB | 20.8 dB | 21.1 dB | range |
| Output P1dB at maximum gain (at least -18 dBm) | -7.1 dBm | -7.7 dBm | -6.8 dBm | p1db |
| LO below the sideband, untrimmed, worst of ten samples (at least 22 dB) | 24.2 dB (sample 3) | not run | not run | conv |
| Supply current (at most 12 mA) | 7.35 mA | 5.26 mA | 9.89 mA | conv |
| Gain from a supply ramp (at least 8 dB) | 20.4 dB | 20.7 dB | 21.2 dB | function |
| S22 at 900 MHz (stretch, below -10 dB) | -16.1 dB | -10.4 dB | -19.7 dB | s22 |
| Substrate current of the PNPs, beta 2 | 0.37 mA | 0.37 mA | 0.42 mA | conv |
| Buffer phase margin, VCTRL 0.2 / 0.6 V (at least 45 degrees) | 54.0 / 63.1 | 60.9 / 60.2 | 48.7 / 63.0 | stab |
| Loop error at either end of the span (project row, at most 2 mV) | 0.37 mV | 0.55 mV | 0.57 mV | ctrl |
| V_mid (project row, 0.392 to 0.408 V) | 0.3990 V | 0.3937 V | 0.3941 V | ctrl |
| WELL above VNEG at full bleed, beta 2 (project row, at least 0.05 V) | 0.227 V | 0.105 V | 0.359 V | ctrl |
| WELL at full bleed, beta 2 (project row, at least -0.3 V) | 0.029 V | -0.091 V | 0.166 V | ctrl |
| VNEG at full bleed | -0.198 V | -0.196 V | -0.193 V | ctrl |
| Bias start-up after the ramp (at most 5 us) | 0.35 us | 0.41 us | 0.50 us | startup |
| VNEG within 10 % after the ramp (project row, at most 5 us) | 1.47 us | 1.39 us | 1.64 us | startup |

| Crossing row (specification's limit) | Figure | Bench |
|---|---|---|
| Gain range at ff, 85 C, 1.08 V, beta 2 / 10 (at least 30 dB) | 34.9 / 33.7 dB | range |
| Gain range at ss, 85 C, 1.08 V, beta 2 / 10 (at least 30 dB) | 43.5 / 39.9 dB | range |
| Gain at maximum control at ff, 85 C, 1.08 V (at least 8 dB) | 19.5 dB | range |

The hot range, 27.5 and 22.4 dB at ff_hot in the first cut, and ss_cold, where the first
cut lost the top of the span with WELL at its rail, are met with margin, and so are the
crossing rows. The circuit is that of the previous CI run. What changed are the benches
(design note on CI time): p1db drives -30, -27 and -24 dBm, which bracket the 1 dB point
that the old -20 dBm step overshot by 4 dB, so OP1dB reads about 1 dB higher and
closer to the 1 dB point itself; p1db and function run with a looser charge tolerance and tempco with a 1 ns step
bound, each checked against the old setting; and the beta-10 and low-supply gain rows
read the range bench's run at maximum control instead of conv runs of their own. The CI
run of 9a5732d printed the same spur figures (-48.79, -46.68 and -44.87 dBc).

`make crossings` ran again on this circuit (design note "Corner crossings of the circuit
with the negative rail"). The gain and the range hold at every crossing, but hot at
1.08 V with beta 2 the rail does not hold VNEG (-0.14 V at ss, 85 C and -0.16 V at ff,
85 C with wcs passives), so there the WELL loop runs open at the top of the span and the
rail's start-up row would miss. These crossings are not sign-off corners, and they stand
in signoff/pending.

What stays open on the schematic is the rail (its capacity hot at low supply, ripple of
3.5 to 6 mV, a 2.6 mV overshoot of one pre-driver node above VDD at ff_hot, CPU time),
V_mid's dependence on the PNP's beta (the beta-following feed has had a review of its
description, W1 to W5 of the design review, and is not built), an LO second harmonic at
the output above the wanted sideband, and CI time. The gain linearity and the model
agreement rows wait on the Verilog-A model, which is not built yet.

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

`.ci/run` on a clean clone of 9a5732d with shared/ beside it, alone on 8 cores, passed
(exit 0, SIGNOFF OPEN) in 38.8 minutes with 237.6 minutes of user time: 1898 s in the
spec check and 410 s in the planted fault. The benches of b45d53b took 40.5 and 249
minutes in a signoff run alone (design note on CI time). The 30-minute aim on 8 cores is
not met, and by user time 2 cores would need about 119 minutes of the 120 that CI allows,
with no margin. A run pinned to 2 cores was not made. The results table comes from the
earlier CI run of 316512d, whose benches and circuit are the same. The first cut took
19 minutes on 8 cores and 60 when pinned to 2.
