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
* They sit here, outside the drawn core, so they stay after extraction.
xpnpp SP WELL VSS sub_pnp units=6 beta={pnp_beta}
xpnpn SN WELL VSS sub_pnp units=6 beta={pnp_beta}
xpnpr REP WELL VSS sub_pnp units=2 beta={pnp_beta}

* estimated wire loads between blocks
cwrfin RFIN VSS 40f
cwwell WELL VSS 50f
cwscm SCM VSS 10f
cwneg VNEG VSS 50f
.ends txmix
