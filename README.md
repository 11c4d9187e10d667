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
     |     |  IRAIL          ^  VNEG                ^   ^      ^   ^     SP, SN, REP: sub_pnp to the substrate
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
clean clone of commit 88e9ce4, simulated on the schematic (no
layout is drawn yet), with nominal devices unless a row says samples. Typical is tt,
1.2 V, 27 C; ss_cold is ss, 1.08 V, -40 C; ff_hot is ff, 1.32 V, 85 C, each with the
passives at the matching extreme. A row still open stands in signoff/pending with its
reason. The first cut's figures are in the design notes.

| Row (specification's limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Conversion gain at maximum control, beta 2 (at least 8 dB) | 20.4 dB | 20.5 dB | 21.4 dB | conv |
| Gain range 0.2 to 0.6 V, beta 2 / 10 (at least 30 dB) | 44.5 / 41.0 dB | 47.9 / 43.1 dB | 36.3 / 34.5 dB | range |
| Mid-control gain shift, -40 and 85 C at 1.2 V (at most 4 dB) | 0.33 dB | 0.09 dB | 0.86 dB | tempco |
| LO below the sideband, nominal devices | 45.5 dB | 43.4 dB | 54.3 dB | conv |
| Largest tone off the mixer's products, against the sideband | -43.3 dBc | -43.2 dBc | -28.9 dBc | conv |
| Gain at maximum control, beta 10 (project row, at least 8 dB) | 20.8 dB | 20.7 dB | 21.2 dB | conv |
| Output P1dB at maximum gain (at least -18 dBm) | -8.5 dBm | -8.7 dBm | -7.8 dBm | p1db |
| LO below the sideband, untrimmed, worst of ten samples (at least 22 dB) | 21.9 dB (sample 2); 23.4 dB with the quad in units | not run | not run | conv |
| Supply current (at most 12 mA) | 7.35 mA | 5.22 mA | 9.89 mA | conv |
| Gain from a supply ramp (at least 8 dB) | 20.4 dB | 20.6 dB | 21.4 dB | function |
| Buffer phase margin, VCTRL 0.2 / 0.6 V (at least 45 degrees) | 54.8 / 63.0 | 60.9 / 54.0 | 51.0 / 63.8 | stab |
| Loop error at either end of the span (project row, at most 2 mV) | 0.97 mV | 1.18 mV | 4.16 mV | ctrl |
| V_mid (project row, 0.392 to 0.408 V) | 0.3990 V | 0.3937 V | 0.3941 V | ctrl |
| WELL above VNEG at full bleed, beta 2 (project row, at least 0.05 V) | 0.237 V | 0.114 V | 0.367 V | ctrl |
| WELL at full bleed, beta 2 (project row, at least -0.3 V) | 0.027 V | -0.093 V | 0.165 V | ctrl |
| VNEG at full bleed | -0.210 V | -0.207 V | -0.202 V | ctrl |
| Bias start-up after the ramp (at most 5 us) | 0.35 us | 0.41 us | 0.50 us | startup |
| VNEG within 10 % after the ramp (project row, at most 5 us) | 5.14 us | 3.33 us | 4.56 us | startup |
| S22 at 900 MHz (stretch, below -10 dB) | -20.0 dB | -10.5 dB | -16.5 dB | s22 |
| Substrate current of the PNPs, beta 2 | 0.38 mA | 0.42 mA | 0.43 mA | conv |

| Crossing row (specification's limit) | Figure | Bench |
|---|---|---|
| Gain range at ff, 85 C, 1.08 V, beta 2 / 10 (at least 30 dB) | 34.8 / 33.6 dB | range |
| Gain range at ss, 85 C, 1.08 V, beta 2 / 10 (at least 30 dB) | 43.3 / 39.9 dB | range |
| Gain at maximum control at ff, 85 C, 1.08 V (at least 8 dB) | 19.6 dB | conv |

The hot range, 27.5 and 22.4 dB at ff_hot in the first cut, and ss_cold, where the first
cut lost the top of the span with WELL at its rail, are now met with margin. What stays
open: the loop error at the bottom of the span at ff_hot (4.2 mV against 2 mV), the
rail's start-up inside the whole IP at tt (5.14 us against 5 us), the LO leakage of the
schematic, and the rail's ripple of 5 to 11 mV, which shows as tones at the
sidebands plus and minus the pump's 30 MHz, -43 dBc at tt and -29 dBc at ff_hot. The gain
linearity and the model agreement rows wait on the Verilog-A model, which is not built yet.

A later commit splits each quad device into 12 instances, so that the common-centroid
array averages the kit's per-instance length draw. That circuit has not been through CI.
Its figures come from signoff sim runs at tt, ss_cold and ff_hot (design note on the LO
leakage split) and differ from the table by 0.2 dB or less, except the worst of ten LO
samples, 23.4 dB against 21.9 dB. The rest of that leakage is the junction term of
sub_pnp's assumed beta sigma, which the core cannot move.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level txmix.sp |
| benches/ | ngspice testbenches, one a row group, and the corner crossings run outside CI (crossings.toml) |
| txmix/ | Python: coherent spectrum and spur measurement of the benches, loop gain from transient injections, summary of the corner crossings |
| signoff/ | the sign-off configuration, the copied limits and the open items (pending) |
| tests/ | pytest of the Python; faults/ holds the planted-bug patches |
| doc/ | design review table, junction and headroom notes, design notes (negative rail, rail block, V_mid, stability bench, crossings) |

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
five crossings of process, supply, temperature and passives, at most three simulations at
once. It writes build/crossings/summary.csv and fails if any run gave no figure. The
baseline run and its findings are in the design note "Corner crossings of the first-cut
circuit".

`.ci/run` on a clean clone of 88e9ce4 with shared/ beside it took 49 minutes on 8 cores
(2954 s, of which 2521 s in the spec check and 414 s in the planted fault). It ended
SIGNOFF FAIL for two lines of signoff/pending only: rail_startup was not yet listed, and
conv_gain_max, now met on the schematic, still was. The next commit mends those two
lines and nothing else that the run reads, so the same figures now end SIGNOFF OPEN; the
whole run was not repeated. The charge pump runs inside every whole-IP transient and
more than doubles the first cut's CPU time (19 minutes on 8 cores, 60 when pinned to 2).
A run on 2 cores was not made; scaled from these times it would take about 170 minutes,
past the 120 that CI allows (open item ci_time).
