* substrate PNP of forward-biased bleed units
* The kit models each p+/n-well junction as a diode to the well and omits the
* vertical PNP it forms with the substrate. A PNP multiplies only the current that
* its emitter injects, so the collector here is beta times the ideal (diffusion)
* current of the units' junctions, written from the kit's own junction parameters.
* The kit's recombination terms (ideality near 2, up to two thirds of the current at
* 85 C and low density) and the depletion charge stay in the kit's units.
.subckt sub_pnp e b c units=1 beta=2 scale_sigma=0.003 beta_sigma=0.01 draw_sigma=0.00565

* ideal current of one bleed unit
* JUNCAP2 of sg13_lv_pmos: bottom and STI-edge saturation currents at trj = 21 C,
* band gaps and the kit's own k/q. None of them has a process corner, and the
* gate-edge term carries no ideal current (idsatrgat = 0).
* bleed_unit's p+ area, and its perimeter less 8 gate edges of the kit's 4.97 um
.param jbot=2.6746e-8 jsti=1.1115e-15 gapbot=1.204 gapsti=0.8186 tref=294.15 kq=8.617261e-5
.param area=9.1e-12 edge=13.88e-6
.func gap(eg, t) {eg - 7.02e-4*t*t/(1108 + t)}
.func isat(t) {pow(t/tref, 3)*(area*jbot*exp(gap(gapbot, tref)/(kq*tref) - gap(gapbot, t)/(kq*t)) + edge*jsti*exp(gap(gapsti, tref)/(kq*tref) - gap(gapsti, t)/(kq*t)))}

* Above the kit's imax the law goes on linearly, as the kit's junction does, so that
* Newton's first steps stay finite. Full bleed takes some 15 to 30 uA a unit.
.param imax=1.6551e-3
.func ideal(v, t) {isat(t)*(exp(min(v/(kq*t), ln(1 + imax/isat(t))))*(1 + max(v/(kq*t) - ln(1 + imax/isat(t)), 0)) - 1)}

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
bbase e b i = (i(vdrawscale) == i(vdrawref)) ? 0 : {units*scale_sigma/draw_sigma}*(i(vdrawscale)/i(vdrawref) - 1)*ideal(v(e, b), temper + 273.15)

* collector current, straight to the substrate node under the array
* The top level returns that node through the spreading under every unit and the
* array's taps, so no resistance of its own is left to one instance.
bcoll e c i = {beta*units}*ideal(v(e, b), temper + 273.15)*((i(vdrawscale) == i(vdrawref) && i(vdrawbeta) == i(vdrawref)) ? 1 : (1 + {scale_sigma/draw_sigma}*(i(vdrawscale)/i(vdrawref) - 1))*(1 + {beta_sigma/draw_sigma}*(i(vdrawbeta)/i(vdrawref) - 1)))
.ends sub_pnp
