* conv: conversion gain, LO leakage, supply and substrate current at maximum control
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tlo=300n tend=800n

vsupply vdd 0 {vdd}

* control from a 1 kohm source
vcontrol control 0 {vctrl}
rcontrol control vctrl 1k

* baseband, -30 dBm available from 50 ohm, DC-coupled at the IP's own VBBCM
vbbp bbp_source vbbcm sin(0 10m 5meg)
vbbn bbn_source vbbcm sin(0 -10m 5meg)
rbbp bbp_source bbp 25
rbbn bbn_source bbn 25

* LO, 0 dBm available from 50 ohm, started once the bias has settled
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
save v(rfout) i(vsupply) @r.xdut.rspread[i] v(xdut.well)
* Before the LO starts the rail's edges set the step, after it the LO's truncation
* error, so a 1 ns bound costs little accuracy (at tt 31011 points instead of
* 41487 with a 25 ps bound, gain 0.0001 dB and LO rejection 0.1 dB apart).
tran 25p 800n 0 1n

* idle and substrate current over the coherent window
meas tran isupply avg i(vsupply) from=600n to=800n
* substrate current is what the array's return carries to VSS
let ireturn = @r.xdut.rspread[i]
meas tran ireturn avg ireturn from=600n to=800n
let idd = -1000*isupply
let isub = 1000*ireturn
echo "idd_ma = $&idd"
echo "isub_ma = $&isub"

* WELL must sit still over the window, or the gain is read while the loop moves
meas tran wellfirst avg v(xdut.well) from=600n to=700n
meas tran welllast avg v(xdut.well) from=700n to=800n
let drift = 1000*(welllast - wellfirst)
echo "well_drift_mv = $&drift"

linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(rfout)
.endc
.end
