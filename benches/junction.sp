* junction: bleed unit forward characteristic with its substrate PNP
.include cells/txmix.sp
.param pnp_beta=2

* gates off at VDD, as in the core
vgate gate 0 dc {vdd}

* main side: 6 units with its PNP
vem em 0 dc 0.7
vbm bm 0 dc 0
xm1 em bm gate bleed_unit
xm2 em bm gate bleed_unit
xm3 em bm gate bleed_unit
xm4 em bm gate bleed_unit
xm5 em bm gate bleed_unit
xm6 em bm gate bleed_unit
xpm em bm cm sub_pnp units=6 beta={pnp_beta}
vcm cm 0 dc 0

* replica: 2 units with its PNP, same V_EB
ver em er 0
vbr br 0 dc 0
xr1 er br gate bleed_unit
xr2 er br gate bleed_unit
xpr er br cr sub_pnp units=2 beta={pnp_beta}
vcr cr 0 dc 0

* kit junction of one unit alone, gate as in the core, no PNP
vek em ek 0
xk ek 0 gate bleed_unit

* ideal part of the same junction, for the collector check
* The kit's own JUNCAP2 code with sg13_lv_pmos's saturation currents, band gaps,
* reference temperature, imax and width offset, and its recombination and tunnelling
* terms off. Channel and gate carry nothing with every terminal but the well on em.
.model junideal psp103va type=-1 swgeo=1 swjuncap=3 swjunasym=0 wot=1.5e-8
+ idsatrbot=2.6746e-8 idsatrsti=1.1115e-15 idsatrgat=0 phigbot=1.204 phigsti=0.8186 phiggat=1.65 trj=21 imax=1.6551e-3
+ csrhbot=0 csrhsti=0 csrhgat=0 ctatbot=0 ctatsti=0 ctatgat=0 cbbtbot=0 cbbtsti=0 cbbtgat=0
vei em ei 0
nideal ei ei ei 0 junideal w=20u l=0.13u nf=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.control
set num_threads=1
foreach beta 2 10
  alterparam pnp_beta=$beta
  reset
  foreach t -40 27 85
    set tname = "p$t"
    if $t < 0
      set tname = "m40"
    end
    option temp=$t
    dc vem 0.40 1.00 1m
    let ib = i(vbm)
    let ie = -i(vem) - i(ver) - i(vek) - i(vei)
    let ier = i(ver)
    let ic = i(vcm)
    let vt = 8.617333e-5*($t+273.15)
    let lnib = ln(ib)
    let nid = deriv(v(em))/deriv(lnib)/vt
    let ratio = ie/ier/3
    let cerr = 100*(ic/($beta*6*i(vei)) - 1)
    let share = 100*i(vei)/i(vek)
    foreach ibt 500n 2u 5u 15u 45u 60u
      meas dc veb_b{$beta}_{$tname}_{$ibt} find v(em) when ib=$ibt
      meas dc n_b{$beta}_{$tname}_{$ibt} find nid when ib=$ibt
    end
    meas dc ratio_b{$beta}_{$tname} find ratio when ib=15u

    * collector against beta times the ideal part, from the bottom of the span to full bleed
    foreach ibt 500n 60u 150u
      meas dc pnp_err_pct_b{$beta}_{$tname}_{$ibt} find cerr when ib=$ibt
    end
    foreach ibt 500n 5u 60u 150u
      meas dc ideal_pct_b{$beta}_{$tname}_{$ibt} find share when ib=$ibt
    end
  end
end
.endc
.end
