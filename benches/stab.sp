* stab: loop gain of the WELL buffer from two transient injections at WELL
.include cells/txmix.sp
.param pnp_beta=2 vctrl=0.6
.param tstep=1u voltage_step=0 current_step=0

vsupply vdd 0 {vdd}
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

* The blocks of txmix, wired as in cells/txmix.sp, with the probe between the
* buffer's output (wella) and the WELL net of the core (wellb).
xbias vdd 0 vmid vbbcm icore icas ictrl iptc iptd irail iptv iptr txmix_bias pnp_beta={pnp_beta}
xctrl vdd 0 vctrl vmid scm rep wella ictrl iptc iptv vneg txmix_ctrl
xcore vdd 0 bbp bbn lop lon outp outn wellb sp sn scm rep icore icas vbbcm txmix_core
xcomb outp outn rfin 0 txmix_comb
xdrv vdd 0 rfin rfout iptd txmix_drv
xrail vdd 0 vneg vmid irail iptr txmix_rail
xpnpp sp wellb arraysub sub_pnp units=6 beta={pnp_beta}
xpnpn sn wellb arraysub sub_pnp units=6 beta={pnp_beta}
xpnpr rep wellb arraysub sub_pnp units=2 beta={pnp_beta}
xwellsub wellb arraysub ddnwpsub mf=1e-4 abus=2.5610e6 pbs=2.5592e6
rspread arraysub arraytap 1.205k
xtaps arraytap 0 ptap1 R={1/(323.77e-12/9.8e-10 + 421.64e-6/9.8e-4)}
cwrfin rfin 0 40f
cwwell wellb 0 50f
cwscm scm 0 10f
cwneg vneg 0 50f

* probe: a series voltage step, then a shunt current step, 10 ns edges
vprobe wellb wella pwl(0 0 {tstep} 0 {tstep+10n} {voltage_step})
iprobe 0 wellb pwl(0 0 {tstep} 0 {tstep+10n} {current_step})

* An operating point holds no pump, so the rail starts near its running state:
* VNEG and the pump node at their levels and the ring off its balance point.
.ic v(vneg)=-0.2 v(xrail.p)=-0.8 v(xrail.ring1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(wella) v(wellb) i(vprobe)

* no injection: the rail's own settling and ripple, which the two runs below
* repeat and which is taken off their records before the loop gain is read
alterparam voltage_step=0
alterparam current_step=0
reset
tran 1n 3.5u 0 2n
linearize v(wella) v(wellb) i(vprobe)
wrdata stab_base.dat v(wella) v(wellb) i(vprobe)

* 2 mV in series: a few mV at WELL, small against the junctions' 26 mV
alterparam voltage_step=2m
alterparam current_step=0
reset
tran 1n 3.5u 0 2n
linearize v(wella) v(wellb)
wrdata stab_voltage.dat v(wella) v(wellb)

* 2 uA into WELL
alterparam voltage_step=0
alterparam current_step=2u
reset
tran 1n 3.5u 0 2n
linearize i(vprobe)
wrdata stab_current.dat i(vprobe)
.endc
.end
