* p1db: output compression at maximum control, small signal and two drive steps
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tlo=300n amplitude=10m

vsupply vdd 0 {vdd}

vcontrol control 0 {vctrl}
rcontrol control vctrl 1k

* baseband from 50 ohm, amplitude is half the open-circuit peak
vbbp bbp_source vbbcm sin(0 {amplitude} 5meg)
vbbn bbn_source vbbcm sin(0 {-amplitude} 5meg)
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
save v(rfout)

* -30, -27 and -24 dBm available: the gain is about 1 dB down at -27 dBm and 2 dB
* down at -24 dBm, so the steps bracket the 1 dB point closely at every corner
set step = 0
foreach peak 10m 14.13m 19.95m
  alterparam amplitude=$peak
  reset
  * A charge tolerance ten times the default costs no accuracy that this figure needs
  * (0.006 dB at tt) and 40 % of the time points.
  option chgtol=1e-13
  tran 25p 800n 0 1n
  linearize v(rfout)
  wrdata p1db_{$step}.dat v(rfout)
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
