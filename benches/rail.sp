* rail: VNEG from a supply ramp, at the IP's full-bleed load and at 20 uA, with a load step
.include cells/txmix.sp
.param tramp=0.1u pnp_beta=2

* supply ramp, the bias cell and the rail
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* bias cell as in the IP, which gives the rail IREF, its PTAT input and V_mid
xbias vdd vss vmid vbbcm icore icas ictrl iptc iptd iref iptv iptr txmix_bias pnp_beta={pnp_beta}

* the bias cell's other outputs into copies of the devices they feed in the IP
* VBBCM has no DC load in the IP, so it is left open here.
xcorereference icorereference icore vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xcorecascode icore icas icorereference vdd sg13_lv_pmos w=64u l=0.5u ng=4
xcascodediode icas icas vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vctrlmeter ctrldiode ictrl 0
xctrldiode ctrldiode ctrldiode vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vptatmeter ptatdiode iptc 0
xptatdiode ptatdiode ptatdiode vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xtaildiode iptv iptv vdd vdd sg13_lv_pmos w=352u l=4u ng=32
xdriverdiode iptd iptd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* load into VNEG, an NMOS mirror of 1 to 14 on VNEG
* The high load follows the bias cell as the IP's does at full bleed with beta 2.
* The buffer's fixed sinks are 11 times ICTRL, and the bleed's base current is up
* to 30.5 times IPTC (ff, 85 C, 1.08 V, wcs passives). 12 and 35 times, less the
* 3 to 7 % that the mirror loses with its drain 0.2 V above VNEG, keep the load
* above the IP's at every corner. The low load is 20 uA. 5 us of high load from
* the ramp, 20 uA from then, the high load again from 7.5 us, 10 ns edges.
vloadstep loadstep 0 pwl(0 1 {tramp+5u} 1 {tramp+5.01u} 0 {tramp+7.5u} 0 {tramp+7.51u} 1)
bloadreference vss loadgate i = (v(loadstep)*(12*i(vctrlmeter) + 35*i(vptatmeter)) + (1 - v(loadstep))*20u)/15
xloaddiode loadgate loadgate vneg vneg sg13_lv_nmos w=32u l=2u ng=4
vloadmeter vss loaddrain 0
xloadmirror loaddrain loadgate vneg vneg sg13_lv_nmos w=448u l=2u ng=56

xdut vdd vss vneg vmid iref iptr txmix_rail

.option method=gear reltol=1e-4
.save v(vneg) v(vmid) i(vsupply) i(vloadmeter) v(iref) v(iptr) v(vdd) v(vss)
+ @n.xdut.xfeed.nsg13_lv_nmos[ids] @n.xdut.xshunt.nsg13_lv_nmos[ids]
+ v(xdut.starven) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.down1) v(xdut.down2) v(xdut.down3)
+ v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.sharp) v(xdut.pre) v(xdut.preb)
+ v(xdut.clk) v(xdut.clkb) v(xdut.a) v(xdut.b) v(xdut.p)
+ v(xdut.quiet) v(xdut.feedtop) v(xdut.feedgate) v(xdut.tail) v(xdut.sense) v(xdut.mirror) v(xdut.gate)

.control
set num_threads=1

* every gate-to-terminal pair of the rail's transistors
set gates = ( iref iref xdut.starven iref xdut.ring3 xdut.ring3 xdut.ring3 xdut.ring3 xdut.ring3 xdut.starven iref xdut.ring1 xdut.ring1 xdut.ring1 xdut.ring1 xdut.ring1 xdut.starven iref xdut.ring2 xdut.ring2 xdut.ring2 xdut.ring2 xdut.ring2 xdut.starven xdut.ring3 xdut.sharp xdut.sharp xdut.sharp xdut.pre xdut.pre xdut.pre xdut.preb xdut.preb xdut.preb xdut.pre xdut.a xdut.b xdut.b xdut.b xdut.a xdut.b xdut.a xdut.quiet xdut.quiet vss vss xdut.feedgate xdut.feedgate xdut.quiet xdut.sense xdut.sense vss vss xdut.mirror xdut.mirror xdut.gate xdut.gate iptr iptr )
set others = ( vdd xdut.starven vss xdut.up1 xdut.ring1 xdut.up1 vdd xdut.down1 vss xdut.down1 xdut.up2 xdut.ring2 xdut.up2 vdd xdut.down2 vss xdut.down2 xdut.up3 xdut.ring3 xdut.up3 vdd xdut.down3 vss xdut.down3 xdut.sharp xdut.pre vdd vss xdut.preb vdd vss xdut.clk vdd vss xdut.clkb xdut.clk xdut.clkb xdut.a vss vss xdut.p xdut.p xdut.feedtop vdd xdut.feedgate xdut.feedtop xdut.p vneg xdut.tail xdut.gate xdut.tail xdut.mirror xdut.tail vneg xdut.gate vss vneg vdd xdut.feedtop )
let pairs = 59

* fast ramp with the load step
alterparam tramp=0.1u
reset
tran 0.5n 10.1u 0 2n
let points = length(time)
let points_per_us = points/10.1
echo "timepoints = $&points"
echo "timepoints_per_us = $&points_per_us"

* figures at the high load, the last 0.5 us before the step
meas tran vneg_high avg v(vneg) from=4.6u to=5.1u
meas tran ripple_high pp v(vneg) from=4.6u to=5.1u
meas tran supply_high avg i(vsupply) from=4.6u to=5.1u
meas tran load_high avg i(vloadmeter) from=4.6u to=5.1u
meas tran pump_high avg v(xdut.p) from=4.6u to=5.1u
meas tran feed_high avg @n.xdut.xfeed.nsg13_lv_nmos[ids] from=4.6u to=5.1u
meas tran shunt_high avg @n.xdut.xshunt.nsg13_lv_nmos[ids] from=4.6u to=5.1u
let ripple_mv = 1000*ripple_high
let idd_ma = -1000*supply_high
let load_high_ua = 1e6*load_high*15/14
echo "vneg_v_high = $&vneg_high"
echo "ripple_mv = $&ripple_mv"
echo "idd_ma = $&idd_ma"
echo "load_high_ua = $&load_high_ua"
echo "p_v_high = $&pump_high"

* shunt's spare current at the high load
* The load here is all that the feed carries besides the shunt, so it holds the
* rail's own amplifier and divider as well as the bench's mirror.
let feed_ua = 1e6*feed_high
let shunt_spare_ua = 1e6*shunt_high
let rail_load_ua = feed_ua - shunt_spare_ua
let shunt_spare_pct = 100*shunt_spare_ua/rail_load_ua
echo "feed_ua = $&feed_ua"
echo "rail_load_ua = $&rail_load_ua"
echo "shunt_spare_ua = $&shunt_spare_ua"
echo "shunt_spare_pct = $&shunt_spare_pct"

* figures at 20 uA, before the step back
meas tran vneg_low avg v(vneg) from=7.1u to=7.6u
meas tran ripple_low pp v(vneg) from=7.1u to=7.6u
meas tran load_low avg i(vloadmeter) from=7.1u to=7.6u
meas tran pump_low avg v(xdut.p) from=7.1u to=7.6u
meas tran gate_low avg v(xdut.gate) from=7.1u to=7.6u
let ripple_low_mv = 1000*ripple_low
let load_low_ua = 1e6*load_low*15/14
echo "vneg_v_20u = $&vneg_low"
echo "ripple_20u_mv = $&ripple_low_mv"
echo "load_low_ua = $&load_low_ua"
echo "p_v_20u = $&pump_low"
echo "shunt_gate_v_20u = $&gate_low"

* load step from 20 uA to the high load: largest excursion of the raw VNEG
meas tran vneg_final avg v(vneg) from=9.6u to=10.1u
meas tran step_low min v(vneg) from=7.6u to=10.1u
meas tran step_high max v(vneg) from=7.6u to=10.1u
let under = vneg_final - step_low
let over = step_high - vneg_final
let step_mv = 1000*((under gt over)*under + (under le over)*over)
echo "step_excursion_mv = $&step_mv"

* clock period from ten rising edges of clk before the step
meas tran clock_from when v(xdut.clk)=0.6 rise=1 from=6.5u
meas tran clock_to when v(xdut.clk)=0.6 rise=11 from=6.5u
let period = (clock_to - clock_from)/10
let period_ns = 1e9*period
echo "clock_period_ns = $&period_ns"
set clock_period = "$&period"

* VNEG averaged over one clock period, which removes the pump ripple
* The running mean comes from the integral on the uniform grid of the tran step.
linearize v(vneg)
let period = $clock_period
let grid = time[1] - time[0]
let shift = floor(period/grid + 0.5)
let length_all = length(time)
let last_index = length_all - 1
let first_late = shift
let last_early = last_index - shift
let cumulative = integ(v(vneg))
let mean_vneg = (cumulative[$&first_late,$&last_index] - cumulative[0,$&last_early])/(shift*grid)
let mean_time = time[$&first_late,$&last_index] - shift*grid/2
let mean_count = length(mean_time)
let settled_mean = mean(mean_vneg * (mean_time gt 9.6u))/mean(mean_time gt 9.6u)
let after_step = mean_time gt 7.6u
let mean_high = vecmax(mean_vneg * after_step + (1 - after_step)*settled_mean)
let mean_low = vecmin(mean_vneg * after_step + (1 - after_step)*settled_mean)
let mean_under = settled_mean - mean_low
let mean_over = mean_high - settled_mean
let mean_step_mv = 1000*((mean_under gt mean_over)*mean_under + (mean_under le mean_over)*mean_over)
echo "step_mean_excursion_mv = $&mean_step_mv"
let before_step = (mean_time gt 7.1u) * (mean_time lt 7.6u)
let mean_before = mean(mean_vneg * before_step)/mean(before_step)
let mean_shift_mv = 1000*(settled_mean - mean_before)
echo "step_mean_shift_mv = $&mean_shift_mv"

* settling of the mean into 1 mV of its final value
let outside = (abs(mean_vneg - settled_mean) gt 0.001) * after_step
let last = vecmax(outside * vector(mean_count))
let settle_us = (mean_time[last] - 7.6u)*1e6
echo "step_settle_us = $&settle_us"

* ripple left around the mean of the period before, at the high load
let raw_time = time[$&first_late,$&last_index]
let high_window = (raw_time gt 4.6u) * (raw_time lt 5.09u)
let residual = (v(vneg)[$&first_late,$&last_index] - mean_vneg) * high_window
let residual_mv = 1000*(vecmax(residual) - vecmin(residual))
echo "ripple_about_mean_mv = $&residual_mv"
setplot tran1
let count = length(time)

* start-up, within 10 % of the value at the high load
let outside = (abs(v(vneg) - vneg_high) gt abs(0.1*vneg_high)) * (time lt 5.1u)
let last = vecmax(outside * vector(count))
let t_fast_us = (time[last] - 0.1u)*1e6
echo "t_rail_fast_us = $&t_fast_us"
set fastramp = "$&t_fast_us"

* oxide, largest gate-to-terminal voltage over the whole run
let index = 1
let oxide = 0
set oxidepair = none
repeat $&pairs
  let oxide_pair = vecmax(abs(v($gates[$&index]) - v($others[$&index])))
  if oxide_pair > oxide
    let oxide = oxide_pair
    set oxidepair = "$gates[$&index] $others[$&index]"
  end
  let index = index + 1
end
echo "oxide_max_v = $&oxide"
echo "oxide worst pair: $oxidepair"

* pump switches alone, gate to drain, source and each other
let pump_pairs = vecmax(abs(v(xdut.a) - v(xdut.b)))
let pump_pairs = max(pump_pairs, vecmax(abs(v(xdut.a) - v(vss))))
let pump_pairs = max(pump_pairs, vecmax(abs(v(xdut.b) - v(vss))))
let pump_pairs = max(pump_pairs, vecmax(abs(v(xdut.a) - v(xdut.p))))
let pump_pairs = max(pump_pairs, vecmax(abs(v(xdut.b) - v(xdut.p))))
echo "oxide_pump_v = $&pump_pairs"

* slow ramp at the high load
alterparam tramp=20u
reset
tran 0.5n 22.5u 0 2n
meas tran vneg_slow avg v(vneg) from=22u to=22.5u
let count = length(time)
let outside = (abs(v(vneg) - vneg_slow) gt abs(0.1*vneg_slow))
let last = vecmax(outside * vector(count))
let t_slow_us = (time[last] - 20u)*1e6
echo "t_rail_slow_us = $&t_slow_us"
let t_fast_us = $fastramp
let worst = (t_fast_us gt t_slow_us)*t_fast_us + (t_fast_us le t_slow_us)*t_slow_us
echo "t_rail_us = $&worst"
.endc
.end
