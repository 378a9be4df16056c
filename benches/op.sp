Kutvane operating point from power-up: v1, the fold node and the saturation margin of every saturated device
* Written by benches/make_op.py; edit the generator, not this file.
* Operating point from a transient, because a failed .op silently becomes a transient one.
* vsat is the PSP model's Vds - Vdsat in the device's own polarity (positive when saturated).
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc {vref}
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
Cload load 0 500p

.option method=gear reltol=1e-5
.control
save v(load) v(ref) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.xstage1.fold) v(xdut.xcore.cbuf) @n.xdut.xcore.xstage1.xm1a.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm1b.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm3a.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage1.xm3b.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage1.xm4a.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage1.xm4b.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage1.xm5a.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm5b.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm6a.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xm6b.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xmsa.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage1.xmsg.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage2.xm9.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage2.xmd.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage2.xm10.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage3.xm11.nsg13_lv_nmos[vsat] @n.xdut.xcore.xstage3.xm12.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage3.xm13.nsg13_lv_pmos[vsat] @n.xdut.xcore.xstage3.xm14.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmref.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmwide.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmmirror.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmpcrep.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmpcsink.nsg13_lv_nmos[vsat] @n.xdut.xbias.xmncsource.nsg13_lv_pmos[vsat] @n.xdut.xbias.xmncrep.nsg13_lv_nmos[vsat]
tran 20n 120u 100u
let sat_s1_m1a = @n.xdut.xcore.xstage1.xm1a.nsg13_lv_nmos[vsat]
let sat_s1_m1b = @n.xdut.xcore.xstage1.xm1b.nsg13_lv_nmos[vsat]
let sat_s1_m2 = @n.xdut.xcore.xstage1.xm2.nsg13_lv_nmos[vsat]
let sat_s1_m3a = @n.xdut.xcore.xstage1.xm3a.nsg13_lv_pmos[vsat]
let sat_s1_m3b = @n.xdut.xcore.xstage1.xm3b.nsg13_lv_pmos[vsat]
let sat_s1_m4a = @n.xdut.xcore.xstage1.xm4a.nsg13_lv_pmos[vsat]
let sat_s1_m4b = @n.xdut.xcore.xstage1.xm4b.nsg13_lv_pmos[vsat]
let sat_s1_m5a = @n.xdut.xcore.xstage1.xm5a.nsg13_lv_nmos[vsat]
let sat_s1_m5b = @n.xdut.xcore.xstage1.xm5b.nsg13_lv_nmos[vsat]
let sat_s1_m6a = @n.xdut.xcore.xstage1.xm6a.nsg13_lv_nmos[vsat]
let sat_s1_m6b = @n.xdut.xcore.xstage1.xm6b.nsg13_lv_nmos[vsat]
let sat_s1_msa = @n.xdut.xcore.xstage1.xmsa.nsg13_lv_nmos[vsat]
let sat_s1_msg = @n.xdut.xcore.xstage1.xmsg.nsg13_lv_nmos[vsat]
let sat_s2_m9 = @n.xdut.xcore.xstage2.xm9.nsg13_lv_pmos[vsat]
let sat_s2_md = @n.xdut.xcore.xstage2.xmd.nsg13_lv_nmos[vsat]
let sat_s2_m10 = @n.xdut.xcore.xstage2.xm10.nsg13_lv_nmos[vsat]
let sat_s3_m11 = @n.xdut.xcore.xstage3.xm11.nsg13_lv_nmos[vsat]
let sat_s3_m12 = @n.xdut.xcore.xstage3.xm12.nsg13_lv_pmos[vsat]
let sat_s3_m13 = @n.xdut.xcore.xstage3.xm13.nsg13_lv_pmos[vsat]
let sat_s3_m14 = @n.xdut.xcore.xstage3.xm14.nsg13_lv_nmos[vsat]
let sat_b_mref = @n.xdut.xbias.xmref.nsg13_lv_nmos[vsat]
let sat_b_mwide = @n.xdut.xbias.xmwide.nsg13_lv_nmos[vsat]
let sat_b_mmirror = @n.xdut.xbias.xmmirror.nsg13_lv_pmos[vsat]
let sat_b_mpdiode = @n.xdut.xbias.xmpdiode.nsg13_lv_pmos[vsat]
let sat_b_mpcrep = @n.xdut.xbias.xmpcrep.nsg13_lv_pmos[vsat]
let sat_b_mpcsink = @n.xdut.xbias.xmpcsink.nsg13_lv_nmos[vsat]
let sat_b_mncsource = @n.xdut.xbias.xmncsource.nsg13_lv_pmos[vsat]
let sat_b_mncrep = @n.xdut.xbias.xmncrep.nsg13_lv_nmos[vsat]
set wr_singlescale
set wr_vecnames
wrdata op.dat v(load) v(ref) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.xstage1.fold) v(xdut.xcore.cbuf) sat_s1_m1a sat_s1_m1b sat_s1_m2 sat_s1_m3a sat_s1_m3b sat_s1_m4a sat_s1_m4b sat_s1_m5a sat_s1_m5b sat_s1_m6a sat_s1_m6b sat_s1_msa sat_s1_msg sat_s2_m9 sat_s2_md sat_s2_m10 sat_s3_m11 sat_s3_m12 sat_s3_m13 sat_s3_m14 sat_b_mref sat_b_mwide sat_b_mmirror sat_b_mpdiode sat_b_mpcrep sat_b_mpcsink sat_b_mncsource sat_b_mncrep
.endc
.end
