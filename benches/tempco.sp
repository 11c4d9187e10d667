* tempco: mid-control gain at -40, 27 and 85 C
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
save v(rfout)

foreach celsius -40 27 85
  set point = "p$celsius"
  if $celsius < 0
    set point = "m40"
  end
  * reset first: it restores the netlist's .temp
  reset
  option temp=$celsius
  * At mid control a 1 ns bound moved the gains by 0.07 dB or less against 25 ps
  * (ff_hot), where the bottom of the span needs 25 ps (range).
  tran 25p 800n 0 1n
  linearize v(rfout)
  wrdata tempco_{$point}.dat v(rfout)
end
.endc
.end
