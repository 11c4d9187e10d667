Loop gain of the WELL buffer from transient injections
======================================================

The WELL buffer's output stage sits on VNEG, and VNEG exists only while the charge pump
runs. An operating point holds no pump: .op puts the rail 0.3 to 0.5 V above VSS
(design review V5), so an AC analysis around it would linearise a state the circuit never
runs in. The stab bench therefore measures the loop gain in the time domain, at the
running point.

Method
------

The bench wires the blocks of txmix by hand, as cells/txmix.sp does, and breaks WELL
between the buffer's output (wella) and the core's well node (wellb). It runs twice from
an operating point with the rail forced to its running state (.ic on VNEG, the pump node
and one ring node), and 1 us later applies:

1. a 2 mV step in series, from a voltage source between wellb and wella, and
2. a 2 uA step into wellb from a current source.

The derivative of each step response is the impulse response, which dies out within the
2.5 us window, so its spectrum needs no window. From the two runs
T_v = -V_a/V_b and T_i = I_series/(I_injected - I_series), and Middlebrook's combination
T = (T_v T_i - 1)/(T_v + T_i + 2) removes the error that either injection alone makes
where the source and load impedances at the break point are alike. txmix/loopgain.py does
this and finds the unity-gain crossing and the phase there; the pump's clock lies at
14 to 20 MHz and its ripple on VNEG at twice that, above the 1 to 10 MHz crossing (stab
has not been run on this pump, which replaced one at 30 MHz). The figure lowgain_db is the loop
gain at 0.2 MHz, the lowest frequency the window resolves, not at DC.

Check against the AC method
---------------------------

The transient method was run against the first cut's AC Middlebrook bench on one circuit:
a scratch copy of the new core and buffer with a fixed -0.2 V source in place of the rail,
which makes an operating point valid for both (hand run, schematic, tt).

=========== ============================= =============================
VCTRL       AC: crossing, phase margin    transient: crossing, margin
=========== ============================= =============================
0.2 V       10.57 MHz, 62.5 degrees       10.53 MHz, 62.2 degrees
0.6 V       1.649 MHz, 77.5 degrees       1.649 MHz, 77.5 degrees
=========== ============================= =============================

A step response read as a second-order system does not serve: the first cut's response at
VCTRL 0.6 V overshoots by 21 %, which a second-order reading turns into 47 degrees, while
its AC margin is 78 degrees. The loop has a pole-zero pair (the reference path and the
replica) that makes it overshoot without ringing.

The pytest cases build the step responses of known two-pole loops with both injections,
for two impedance ratios, and recover the phase margin within 0.5 degree; an open loop, a
swapped probe, a truncated record and a dead node must fail.
