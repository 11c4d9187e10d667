* txmix bias: constant-gm core, PTAT copy, V_mid and VBBCM
.subckt txmix_bias VDD VSS VMID VBBCM ICORE ICAS ICTRL IPTC IPTD IRAIL IPTV IPTR pnp_beta=2

* constant-gm core
xunit nbias nbias VSS VSS sg13_lv_nmos w=40u l=1u ng=4 ; weak inversion at 10 uA, so delta-V is close to PTAT
xunitcascode top top nbias VSS sg13_lv_nmos w=5u l=1u ; denser than xwidecascode, lifts xwide's drain clear of saturation when hot
xfeed top pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; long L, the core current moves 0.4 % per 0.1 V of supply
xwide widemid nbias degen VSS sg13_lv_nmos w=320u l=1u ng=32 ; eight units, delta-V 67 mV at 27 C
xwidecascode pbias top widemid VSS sg13_lv_nmos w=40u l=1u ng=4 ; weak inversion, 70 mV past saturation at ss_cold
xdiode pbias pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; VSG 0.54 V at ss_cold leaves the cascode its headroom
xdegen degen VSS VSS rsil w=0.5u l=49u b=9 ; about 6.8 kohm for 10 uA

* The NMOS of this kit loses about 10 % of drain current per 0.2 V of drain
* in weak inversion, so the core is cascoded and every output mirror runs in
* strong inversion at L = 8 um.

* start-up, off once nbias rises
xpullup kick VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ; weak, 0.4 uA
xsense kick nbias VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ; half a unit, ten times the pull-up
xstart pbias kick VSS VSS sg13_lv_nmos w=1u l=0.5u ; pulls pbias down while kick is high

* delta-V copy onto rppd
xcopyfeed copydrain pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; as xdiode, so xcopy carries the core current
xcopycascode copydrain top copymid VSS sg13_lv_nmos w=40u l=1u ng=4 ; as xwidecascode, same drain voltage
xcopy copymid nbias copysource VSS sg13_lv_nmos w=320u l=1u ng=32 ; as xwide, so copysource sits at delta-V
xlift copysource copydrain VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; supplies the rest of the rppd current
xptat copysource VSS VSS rppd w=1u l=12.73u ; about 3.4 kohm for 20 uA PTAT

* PTAT sum
xptatcore ptatgate pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; core share
xptatlift ptatgate copydrain VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; lift share
xptatdiode ptatgate ptatgate VSS VSS sg13_lv_nmos w=16u l=8u ng=4 ; 20 uA in strong inversion

* constant-gm sinks
xgmfeed gmgate pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; unit copy
xgmdiode gmgate gmgate VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; W/L 1 per 10 uA, sinks saturated down to 0.18 V
xcore ICORE gmgate VSS VSS sg13_lv_nmos w=16u l=8u ng=4 ; 20 uA
xcas ICAS gmgate VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; 10 uA
xctrl ICTRL gmgate VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; 10 uA
xrail IRAIL gmgate VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; 10 uA

* PTAT outputs
xptc IPTC ptatgate VSS VSS sg13_lv_nmos w=6.6u l=8u ng=2 ; 8 uA
xptv IPTV ptatgate VSS VSS sg13_lv_nmos w=8.4u l=8u ng=2 ; about 11 uA, its drain 0.15 V above IPTC's, for the tails' former 5.6 uA at tt
xrailptat IPTR ptatgate VSS VSS sg13_lv_nmos w=13.2u l=8u ng=4 ; 16.5 uA, the rail's feed
xptdcore IPTD pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; core share of 20 uA
xptdlift IPTD copydrain VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; lift share of 20 uA

* midpoint, fractional bandgap
* VMID is the parallel value of xtop and xbottom times (V_EB / xtop + PTAT
* - constant-gm). Every resistor here is rppd like xptat, so the rppd corner
* cancels, and the kit's junction has no process corner.
xjuncore junction pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; core share of 20 uA PTAT
xjunlift junction copydrain VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; lift share of 20 uA PTAT
xjunction1 junction VSS VDD bleed_unit
xjunction2 junction VSS VDD bleed_unit
xjunction3 junction VSS VDD bleed_unit
xjunction4 junction VSS VDD bleed_unit
xpnpjunction junction VSS VSS sub_pnp units=4 beta={pnp_beta}
xmidcore VMID pbias VDD VDD sg13_lv_pmos w=10u l=4u ng=1 ; core share of 5 uA PTAT
xmidlift VMID copydrain VDD VDD sg13_lv_pmos w=10u l=4u ng=1 ; lift share of 5 uA PTAT
xmidsink VMID gmgate VSS VSS sg13_lv_nmos w=1.2u l=8u ; 1.5 uA constant-gm, cancels the rise of delta-V with the core current
xtop junction VMID VSS rppd w=1u l=446u ; about 115 kohm
xbottom VMID VSS VSS rppd w=1u l=240u ; about 62 kohm

* baseband common mode
* The replica carries 15 uA of constant-gm current. xheadsink adds 1.5 times
* the PTAT current less the constant-gm one, so xhead carries 30 uA PTAT.
xhead VDD head VSS rppd w=1u l=46u ; about 12.3 kohm, 0.37 V at 30 uA and 27 C, which I1 and its cascode need for G_floor
xreplica VBBCM VBBCM head VDD sg13_lv_pmos w=30u l=0.5u ng=2 ; a tenth of one input device, 0.5 uA/um as M1
xreplicasink VBBCM gmgate VSS VSS sg13_lv_nmos w=12u l=8u ng=3 ; 15 uA
xsplitcore split pbias VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; core share of 20 uA PTAT
xsplitlift split copydrain VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ; lift share of 20 uA PTAT
xsplitsink split gmgate VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; takes out 10 uA constant-gm
xsplitdiode split split VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; the difference, 10 uA at 27 C
xheadsink head split VSS VSS sg13_lv_nmos w=12u l=8u ng=3 ; 1.5 times the difference
.ends txmix_bias
