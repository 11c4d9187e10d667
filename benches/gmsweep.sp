* gmsweep: transconductance of the core against control, from operating points and .ac
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6

vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vctrl}

* baseband, 1 V differential AC from 50 ohm at the IP's own VBBCM
vbbp bbp_source vbbcm dc 0 ac 0.5
vbbn bbn_source vbbcm dc 0 ac -0.5
rbbp bbp_source bbp 25
rbbn bbn_source bbn 25

* LO held static, so the quad passes each pair drain to one output
* The outputs return to VSS through meters where the combiner's coils would.
vlop lop_source 0 -0.3
vlon lon_source 0 1.0
rlop lop_source lop 25
rlon lon_source lon 25
vmeterp outp 0 0
vmetern outn 0 0

* An operating point holds no pump, so the rail's VNEG is held at its set point and
* the bias cell's IRAIL and IPTR sinks drive copies of the rail's own bias diodes.
xbias vdd 0 vmid vbbcm icore icas ictrl iptc iptd irail iptv iptr txmix_bias pnp_beta={pnp_beta}
xctrl vdd 0 vctrl vmid scm rep well ictrl iptc iptv vneg txmix_ctrl
xcore vdd 0 bbp bbn lop lon outp outn well sp sn scm rep icore icas vbbcm txmix_core
xraildiode irail irail vdd vdd sg13_lv_pmos w=4u l=2u
xrailptat iptr iptr vdd vdd sg13_lv_pmos w=6.6u l=2u
vneg vneg 0 -0.2
xpnpp sp well arraysub sub_pnp units=6 beta={pnp_beta}
xpnpn sn well arraysub sub_pnp units=6 beta={pnp_beta}
xpnpr rep well arraysub sub_pnp units=2 beta={pnp_beta}
xwellsub well arraysub ddnwpsub mf=1e-4 abus=2.5610e6 pbs=2.5592e6
rspread arraysub arraytap 1.205k
xtaps arraytap 0 ptap1 R={1/(323.77e-12/9.8e-10 + 421.64e-6/9.8e-4)}
cwwell well 0 50f
cwscm scm 0 10f

.control
set num_threads=1
set point = 0
foreach control 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6
  alterparam vctrl=$control
  reset
  op
  let wellv = v(well)
  let shift = 1000*(v(xctrl.y) - v(rep))
  let error = 1000*(v(scm) - v(xctrl.y))
  echo "well_v_$point = $&wellv"
  echo "shift_mv_$point = $&shift"
  echo "error_mv_$point = $&error"

  * 1 kHz and the 5 MHz baseband (the middle point is unused)
  ac lin 3 1k 5meg
  let gmdb = db((i(vmeterp) - i(vmetern))/(v(bbp) - v(bbn)))
  let slow = gmdb[0]
  let fast = gmdb[2]
  echo "gm_slow_db_$point = $&slow"
  echo "gm_db_$point = $&fast"
  let next = $point + 1
  set point = "$&next"
end
.endc
.end
