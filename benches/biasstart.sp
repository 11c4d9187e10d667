* biasstart: bias cell start-up after slow and fast supply ramps, the IP's blocks as its loads, rail held
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tramp=5u

* supply ramp, dc value for the operating point
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

vcontrol control 0 {vctrl}
rcontrol control vctrl 1k

* baseband and LO sources at rest, 50 ohm
vbbp bbp_source vbbcm 0
vbbn bbn_source vbbcm 0
rbbp bbp_source bbp 25
rbbn bbn_source bbn 25
rlop lop 0 25
rlon lon 0 25
rload rfout 0 50

* The blocks of txmix, wired as in cells/txmix.sp, except the rail. Its pump sets the
* time step of every whole-IP start-up run, so here VNEG is held at its set point and
* the bias cell's IRAIL and IPTR sinks drive copies of the rail's own bias diodes.
xbias vdd 0 vmid vbbcm icore icas ictrl iptc iptd irail iptv iptr txmix_bias pnp_beta={pnp_beta}
xctrl vdd 0 vctrl vmid scm rep well ictrl iptc iptv vneg txmix_ctrl
xcore vdd 0 bbp bbn lop lon outp outn well sp sn scm rep icore icas vbbcm txmix_core
xcomb outp outn rfin 0 txmix_comb
xdrv vdd 0 rfin rfout iptd txmix_drv
xpnpp sp well arraysub sub_pnp units=6 beta={pnp_beta}
xpnpn sn well arraysub sub_pnp units=6 beta={pnp_beta}
xpnpr rep well arraysub sub_pnp units=2 beta={pnp_beta}
xwellsub well arraysub ddnwpsub mf=1e-4 abus=2.5610e6 pbs=2.5592e6
rspread arraysub arraytap 1.205k
xtaps arraytap 0 ptap1 R={1/(323.77e-12/9.8e-10 + 421.64e-6/9.8e-4)}
cwrfin rfin 0 40f
cwwell well 0 50f
cwscm scm 0 10f
xraildiode irail irail vdd vdd sg13_lv_pmos w=4u l=2u
xrailptat iptr iptr vdd vdd sg13_lv_pmos w=6.6u l=2u
vneg vneg 0 -0.2

* running state, for the operating point only
.nodeset v(xbias.nbias)=0.25 v(xbias.pbias)=0.7 v(xbias.kick)=0

.save v(xbias.degen)

.control
set num_threads=1

* intended operating point of the bias cell, its current read on the rsil degeneration
op
let bias_mv = v(xbias.degen)*1000
set bias = $&bias_mv
echo "bias_mv = $bias"

* ramps of 5 us and 0.1 us, each followed by 6 us, so a dead cell reads past the 5 us row
set worst = 0
foreach ramp 5u 0.1u
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 6u
  tran 10n $&tstop 0 20n
  let count = length(time)
  let error = abs(v(xbias.degen)*1000/$bias - 1)
  let outside = (error gt 0.05) * vector(count)
  let last = vecmax(outside)
  let ton = time[count - 1]
  if last < count - 1
    let ton = time[last + 1] - $ramp
  end
  if $bias < 1
    let ton = time[count - 1]
  end
  if ton < 0
    let ton = 0
  end
  if ton > $worst
    set worst = $&ton
  end
end
let t_on_us = $worst*1e6
echo "t_on_us = $&t_on_us"
.endc
.end
