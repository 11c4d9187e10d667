* ctrl: control loop error, V_mid, rail and WELL headroom, substrate under the bleed array
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tswitch=5u

* supply ramp, then the rail and the loop settle with the LO idle
vsupply vdd 0 pwl(0 0 1u {vdd})

* both ends of the span in one run: 0.2 V, then 0.6 V from tswitch
vcontrol control 0 pwl(0 0.2 {tswitch} 0.2 {tswitch+100n} 0.6)
rcontrol control vctrl 1k

* baseband sources at rest, 50 ohm
vbbp bbp_source vbbcm 0
vbbn bbn_source vbbcm 0
rbbp bbp_source bbp 25
rbbn bbn_source bbn 25

* LO sources at rest, 50 ohm
rlop lop 0 25
rlon lon 0 25

rload rfout 0 50

xdut vdd 0 bbp bbn lop lon vctrl rfout vbbcm txmix pnp_beta={pnp_beta}

.control
set num_threads=1
save v(xdut.scm) v(xdut.xctrl.y) v(xdut.vmid) v(xdut.well) v(xdut.sp) v(xdut.rep) v(xdut.vneg) v(xdut.arraysub)
save @b.xdut.xpnpp.bcoll[i] @b.xdut.xpnpn.bcoll[i] @b.xdut.xpnpr.bcoll[i] @r.xdut.rspread[i]

* loop error is SCM - Y, the shift that the loop failed to place on the replica
* The bias, the rail and the loop settle within about 3 us of the ramp and within
* 2 us of the control step; each end is read as an average over the last 0.5 us.
tran 10n 9u 0 20n
let error = v(xdut.scm)-v(xdut.xctrl.y)
let room = v(xdut.well)-v(xdut.vneg)
meas tran errlo avg error from=4.5u to=5u
meas tran vmid avg v(xdut.vmid) from=4.5u to=5u
meas tran errhi avg error from=8.5u to=9u
meas tran well avg v(xdut.well) from=8.5u to=9u
meas tran wellroom avg room from=8.5u to=9u
meas tran vneg avg v(xdut.vneg) from=8.5u to=9u
meas tran sp avg v(xdut.sp) from=8.5u to=9u

* substrate under the bleed array at full bleed
* WELL's n-well is forward-biased against ARRAYSUB when well_sub_v is negative.
let wellsub = v(xdut.well)-v(xdut.arraysub)
let icsp = @b.xdut.xpnpp.bcoll[i]
let icsn = @b.xdut.xpnpn.bcoll[i]
let icrep = @b.xdut.xpnpr.bcoll[i]
let ireturn = @r.xdut.rspread[i]
meas tran wellsub avg wellsub from=8.5u to=9u
meas tran sub avg v(xdut.arraysub) from=8.5u to=9u
meas tran icsp avg icsp from=8.5u to=9u
meas tran icsn avg icsn from=8.5u to=9u
meas tran icrep avg icrep from=8.5u to=9u
meas tran ireturn avg ireturn from=8.5u to=9u
let subrise = 1000*sub
let icsp_ua = 1e6*icsp
let icsn_ua = 1e6*icsn
let icrep_ua = 1e6*icrep
let ireturn_ua = 1e6*ireturn
let errlo_mv = 1000*errlo
let errhi_mv = 1000*errhi
let lowend = abs(errlo_mv)
let highend = abs(errhi_mv)
let worst = (lowend gt highend)*lowend + (lowend le highend)*highend
echo "veb_err_lo_mv = $&errlo_mv"
echo "veb_err_hi_mv = $&errhi_mv"
echo "veb_err_mv = $&worst"
echo "vmid_v = $&vmid"
echo "well_v = $&well"
echo "well_room_v = $&wellroom"
echo "vneg_v = $&vneg"
echo "sp_v = $&sp"
echo "well_sub_v = $&wellsub"
echo "sub_rise_mv = $&subrise"
echo "ic_sp_ua = $&icsp_ua"
echo "ic_sn_ua = $&icsn_ua"
echo "ic_rep_ua = $&icrep_ua"
echo "sub_return_ua = $&ireturn_ua"
.endc
.end
