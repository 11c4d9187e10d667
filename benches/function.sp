* function: whole IP from a supply ramp, conversion gain at maximum control
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tramp=2u tlo=6u

* supply ramps from 0 V, so the bias cell must start by itself
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

vcontrol control 0 {vctrl}
rcontrol control vctrl 1k

* baseband, -30 dBm available from 50 ohm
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

.control
set num_threads=1
save v(rfout) i(vsupply)

* ngspice bounds the step by TSTEP when no bound is given, which held the whole ramp
* at 25 ps. With 1 ns the settling takes the rail's own steps and the LO's truncation
* error sets the window's (at tt 52182 points instead of 272699, gain 0.001 dB apart).
* A charge tolerance ten times the default moved the gain by 0.007 dB at tt and saved
* 38 % of the time points.
option chgtol=1e-13
tran 25p 6.5u 0 1n
meas tran isupply avg i(vsupply) from=6.3u to=6.5u
let idd = -1000*isupply
echo "idd_ma = $&idd"

linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfout)
.endc
.end
