* range: conversion gain at both ends of the control span
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tlo=300n

vsupply vdd 0 {vdd}

vcontrol control 0 {vctrl}
rcontrol control vctrl 1k

* baseband, -30 dBm available from 50 ohm
vbbp bbp_source vbbcm sin(0 10m 5meg)
vbbn bbn_source vbbcm sin(0 -10m 5meg)
rbbp bbp_source bbp 25
rbbn bbn_source bbn 25

* LO, 0 dBm available from 50 ohm
vlop lop_source 0 sin(0 0.316 900meg {tlo})
vlon lon_source 0 sin(0 -0.316 900meg {tlo})
rlop lop_source lop 25
rlon lon_source lon 25

rload rfout 0 50

xdut vdd 0 bbp bbn lop lon vctrl rfout vbbcm txmix pnp_beta={pnp_beta}

* An operating point holds no pump, so the rail starts near its running state:
* VNEG and the pump node at their levels and the ring off its balance point.
* That initial point converged by ngspice's dynamic gmin stepping in every run of the
* CI run of dabbcef (three corners, beta 2 and 10), not by its transient fallback.
.ic v(xdut.vneg)=-0.2 v(xdut.xrail.p)=-0.8 v(xdut.xrail.ring1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)

* The tone at the bottom of the span is 44 dB below the LO-driven nodes, and the
* truncation error alone does not resolve it: with a 1 ns bound instead of 25 ps
* the gain at 0.2 V came out 0.6 dB higher at tt.
alterparam vctrl=0.2
reset
tran 25p 800n 0 25p
linearize v(rfout)
wrdata range_lo.dat v(rfout)

alterparam vctrl=0.6
reset
tran 25p 800n 0 25p
linearize v(rfout)
wrdata range_hi.dat v(rfout)
.endc
.end
