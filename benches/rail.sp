* rail: VNEG from a supply ramp, at 300 uA and 20 uA of load, with a load step
.include cells/txmix_rail.sp
.param tramp=0.1u

* supply ramp, the rail alone
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vground vss 0 0

* V_mid from an rppd divider, about 10 kohm like the bias cell's node
vmidsource midsource 0 pwl(0 0 {tramp} 0.8)
xmidtop midsource vmid vss rppd w=1u l=19.23u b=3
xmidbottom vmid vss vss rppd w=1u l=19.23u b=3

* 10 uA sunk from IREF by an NMOS copy, as the bias cell's constant-gm sinks
ireference vss irefgate pwl(0 0 {tramp} 10u)
xirefdiode irefgate irefgate vss vss sg13_lv_nmos w=8u l=8u ng=2
xirefsink iref irefgate vss vss sg13_lv_nmos w=8u l=8u ng=2

* load into VNEG, an NMOS mirror of 1 to 14 on VNEG
* 300 uA from the ramp on, 20 uA from 5 us, 300 uA again from 7.5 us, 10 ns edges
.param loadhigh=20u loadlow=1.333u
iloadreference vss loadgate pwl(0 0 {tramp} {loadhigh} {tramp+5u} {loadhigh} {tramp+5.01u} {loadlow}
+ {tramp+7.5u} {loadlow} {tramp+7.51u} {loadhigh})
xloaddiode loadgate loadgate vneg vneg sg13_lv_nmos w=8u l=1u ng=1
vloadmeter vss loaddrain 0
xloadmirror loaddrain loadgate vneg vneg sg13_lv_nmos w=112u l=1u ng=14

xdut vdd vss vneg vmid iref txmix_rail

.option method=gear reltol=1e-4
.save v(vneg) v(vmid) i(vsupply) i(vloadmeter) v(iref) v(vdd) v(vss)
+ v(xdut.starven) v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.down1) v(xdut.down2) v(xdut.down3)
+ v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.sharp) v(xdut.pre) v(xdut.preb)
+ v(xdut.clk) v(xdut.clkb) v(xdut.a) v(xdut.b) v(xdut.p)
+ v(xdut.quiet) v(xdut.feedtop) v(xdut.feedgate) v(xdut.tail) v(xdut.sense) v(xdut.mirror) v(xdut.gate)

.control
set num_threads=1

* every gate-to-terminal pair of the rail's transistors
set gates = ( iref iref xdut.starven iref xdut.ring3 xdut.ring3 xdut.ring3 xdut.ring3 xdut.ring3 xdut.starven iref xdut.ring1 xdut.ring1 xdut.ring1 xdut.ring1 xdut.ring1 xdut.starven iref xdut.ring2 xdut.ring2 xdut.ring2 xdut.ring2 xdut.ring2 xdut.starven xdut.ring3 xdut.sharp xdut.sharp xdut.sharp xdut.pre xdut.pre xdut.pre xdut.preb xdut.preb xdut.preb xdut.pre xdut.a xdut.b xdut.b xdut.b xdut.a xdut.b xdut.a xdut.quiet xdut.quiet vss vss xdut.feedgate xdut.feedgate xdut.quiet xdut.sense xdut.sense vss vss xdut.mirror xdut.mirror xdut.gate xdut.gate )
set others = ( vdd xdut.starven vss xdut.up1 xdut.ring1 xdut.up1 vdd xdut.down1 vss xdut.down1 xdut.up2 xdut.ring2 xdut.up2 vdd xdut.down2 vss xdut.down2 xdut.up3 xdut.ring3 xdut.up3 vdd xdut.down3 vss xdut.down3 xdut.sharp xdut.pre vdd vss xdut.preb vdd vss xdut.clk vdd vss xdut.clkb xdut.clk xdut.clkb xdut.a vss vss xdut.p xdut.p xdut.feedtop vdd xdut.feedgate xdut.feedtop xdut.p vneg xdut.tail xdut.gate xdut.tail xdut.mirror xdut.tail vneg xdut.gate vss vneg )
let pairs = 57

* fast ramp with the load step
alterparam tramp=0.1u
reset
tran 0.5n 10.1u 0 2n
let points = length(time)
let points_per_us = points/10.1
echo "timepoints = $&points"
echo "timepoints_per_us = $&points_per_us"

* figures at 300 uA, the last 0.5 us before the step
meas tran vneg_high avg v(vneg) from=4.6u to=5.1u
meas tran ripple_high pp v(vneg) from=4.6u to=5.1u
meas tran supply_high avg i(vsupply) from=4.6u to=5.1u
meas tran load_high avg i(vloadmeter) from=4.6u to=5.1u
meas tran pump_high avg v(xdut.p) from=4.6u to=5.1u
let ripple_mv = 1000*ripple_high
let idd_ma = -1000*supply_high
let load_high_ua = 1e6*load_high*15/14
echo "vneg_v_300u = $&vneg_high"
echo "ripple_mv = $&ripple_mv"
echo "idd_ma = $&idd_ma"
echo "load_high_ua = $&load_high_ua"
echo "p_v_300u = $&pump_high"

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

* load step from 20 to 300 uA: largest excursion of the raw VNEG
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

* ripple left around the mean of the period before, at 300 uA
let raw_time = time[$&first_late,$&last_index]
let high_window = (raw_time gt 4.6u) * (raw_time lt 5.09u)
let residual = (v(vneg)[$&first_late,$&last_index] - mean_vneg) * high_window
let residual_mv = 1000*(vecmax(residual) - vecmin(residual))
echo "ripple_about_mean_mv = $&residual_mv"
setplot tran1
let count = length(time)

* start-up, within 10 % of the value at 300 uA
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

* slow ramp at 300 uA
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
