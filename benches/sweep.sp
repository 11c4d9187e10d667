* sweep: conversion gain at one control point, read in two windows after the loop has settled
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.4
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
.ic v(xdut.vneg)=-0.2 v(xdut.xrail.p)=-0.8 v(xdut.xrail.ring1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.well)

* The run goes on to 1.4 us because at ss_cold the gain still moves by 0.16 dB
* between the windows ending at 1.0 and 1.2 us. The 25 ps bound is for the
* weak tone at the bottom of the span, as in range.
tran 25p 1400n 0 25p

* WELL over the two windows that the gain is read in
meas tran wellfirst avg v(xdut.well) from=1000n to=1200n
meas tran welllast avg v(xdut.well) from=1200n to=1400n
let drift = 1000*(welllast - wellfirst)
echo "well_drift_mv = $&drift"

* accepted points, for the run's cost
let points = length(time)
echo "time_points = $&points"

linearize v(rfout)
wrdata sweep.dat v(rfout)
.endc
.end
