* substrate PNP of forward-biased bleed units
* The kit models each p+/n-well junction as a diode to the well and omits the
* vertical PNP it forms with the substrate. We copy the kit's own junction
* current of one unit (bottom and STI-edge terms) and add beta times it,
* scaled by the unit count, from the emitter to the substrate.
.subckt sub_pnp e b c units=1 beta=2 scale_sigma=0.003 beta_sigma=0.01 draw_sigma=0.00565
* sense copy of one unit, fed with V_EB
esense es 0 e b 1
vsense es esj 0
xsense esj 0 esj bleed_unit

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
bbase e b i = (i(vdrawscale) == i(vdrawref)) ? 0 : {units*scale_sigma/draw_sigma}*(i(vdrawscale)/i(vdrawref) - 1)*i(vsense)

* collector current, straight to the substrate node under the array
* The top level returns that node through the spreading under every unit and the
* array's taps, so no resistance of its own is left to one instance.
fcoll e c vsense {beta*units}
bcoll e c i = (i(vdrawscale) == i(vdrawref) && i(vdrawbeta) == i(vdrawref)) ? 0 : {beta*units}*((1 + {scale_sigma/draw_sigma}*(i(vdrawscale)/i(vdrawref) - 1))*(1 + {beta_sigma/draw_sigma}*(i(vdrawbeta)/i(vdrawref) - 1)) - 1)*i(vsense)
.ends sub_pnp
