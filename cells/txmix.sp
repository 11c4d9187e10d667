* txmix top level
.include bleed_unit.sp
.include sub_pnp.sp
.include txmix_coil.sp
.include txmix_bias.sp
.include txmix_ctrl.sp
.include txmix_core.sp
.include txmix_comb.sp
.include txmix_drv.sp
.include txmix_rail.sp

.subckt txmix VDD VSS BBP BBN LOP LON VCTRL RFOUT VBBCM pnp_beta=2
xbias VDD VSS VMID VBBCM ICORE ICAS ICTRL IPTC IPTD IRAIL IPTV IPTR txmix_bias pnp_beta={pnp_beta}
xctrl VDD VSS VCTRL VMID SCM REP WELL ICTRL IPTC IPTV VNEG txmix_ctrl
xcore VDD VSS BBP BBN LOP LON OUTP OUTN WELL SP SN SCM REP ICORE ICAS VBBCM txmix_core
xcomb OUTP OUTN RFIN VSS txmix_comb
xdrv VDD VSS RFIN RFOUT IPTD txmix_drv
xrail VDD VSS VNEG VMID IRAIL IPTR txmix_rail

* substrate PNPs of the bleed and replica junctions
* They sit here, outside the drawn core, so they stay after extraction. Their
* collectors share the substrate under the bleed array (ARRAYSUB) with WELL's n-well.
xpnpp SP WELL ARRAYSUB sub_pnp units=6 beta={pnp_beta}
xpnpn SN WELL ARRAYSUB sub_pnp units=6 beta={pnp_beta}
xpnpr REP WELL ARRAYSUB sub_pnp units=2 beta={pnp_beta}

* substrate under the bleed array and its return (design note of the same name)
* WELL's n-well is 14 islands of 6.18 um by 2.96 um, one a unit. The kit has no plain
* n-well diode, so the outer junction of its isolation box stands in at the same area
* and perimeter. Area and perimeter go in 1e4 times too large at mf = 1e-4, which keeps
* the area and edge terms and scales out the fixed corner term (5.6 fF): its charge in
* ngspice jumps at 0.26 V of forward bias and stops the transient there.
xwellsub WELL ARRAYSUB ddnwpsub mf=1e-4 abus=2.5610e6 pbs=2.5592e6
* spreading in the 20 ohm cm epi below the islands, two rows of 7 at 2 um spacing, from a
* boundary-element solution of the note's model
rspread ARRAYSUB ARRAYTAP 1.205k
* p+ mesh between the islands and ring, by the kit's tie formula from its area and edge length
xtaps ARRAYTAP VSS ptap1 R={1/(323.77e-12/9.8e-10 + 421.64e-6/9.8e-4)}

* estimated wire loads between blocks
cwrfin RFIN VSS 40f
cwwell WELL VSS 50f
cwscm SCM VSS 10f
cwneg VNEG VSS 50f
.ends txmix
