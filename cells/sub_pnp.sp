* substrate PNP of forward-biased bleed units
* The kit models each p+/n-well junction as a diode to the well and omits the
* vertical PNP it forms with the substrate. We copy the kit's own junction
* current of one unit (bottom and STI-edge terms) and add beta times it,
* scaled by the unit count, from the emitter to the substrate.
.subckt sub_pnp e b c units=1 beta=2 scale_sigma=0.003 beta_sigma=0.01 draw_sigma=0.00565 sense_step=6
* two sense copies of one unit, at V_EB and sense_step V_T below it
* A PNP multiplies only the current that the emitter injects, not the junction's
* depletion charge. One copy's current also carries that charge's displacement
* current, which times beta put about 1.4 pF on each source node at beta 10. The
* difference of the two copies cancels 76 to 89 % of it and reads the DC current
* 2 to 4 % low at the bottom of the span when hot (design review W9).
esense es 0 e b 1
vsense es esj 0
xsense esj 0 esj bleed_unit
blow esl 0 v = v(e, b) - {sense_step}*8.617333e-5*(temper + 273.15)
vsenselow esl esjl 0
xsenselow esjl 0 esjl bleed_unit

* own mismatch draws
* The kit has no junction mismatch. Each instance reads two draws off like rppd
* resistors against one that draws none, so both ratios are exactly 1 in a nominal
* run. draw_sigma is the measured sigma of that ratio (design note on sub_pnp mismatch).
vdrawref dref 0 1
xdrawref dref 0 0 rppd w=1u l=10u mm_ok=0
vdrawscale dscale 0 1
xdrawscale dscale 0 0 rppd w=1u l=10u
vdrawbeta dbeta 0 1
xdrawbeta dbeta 0 0 rppd w=1u l=10u

* base current beyond the kit's own units, into the well
* Both sources give exactly nothing while the draws are equal, as in every nominal
* run, so that run solves bit for bit as without them; their derivatives alone
* would move the last digits and with them the transient's time steps.
bbase e b i = (i(vdrawscale) == i(vdrawref)) ? 0 : {units*scale_sigma/draw_sigma/(1 - exp(-sense_step))}*(i(vdrawscale)/i(vdrawref) - 1)*(i(vsense) - i(vsenselow))

* collector current, straight to the substrate node under the array
* The top level returns that node through the spreading under every unit and the
* array's taps, so no resistance of its own is left to one instance.
bcoll e c i = {beta*units/(1 - exp(-sense_step))}*(i(vsense) - i(vsenselow))*((i(vdrawscale) == i(vdrawref) && i(vdrawbeta) == i(vdrawref)) ? 1 : (1 + {scale_sigma/draw_sigma}*(i(vdrawscale)/i(vdrawref) - 1))*(1 + {beta_sigma/draw_sigma}*(i(vdrawbeta)/i(vdrawref) - 1)))
.ends sub_pnp
