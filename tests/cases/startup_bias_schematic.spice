* the bias as its schematic netlist holds it: named devices, start-up on start_gate
.subckt kutvane_bias vdd vss vbn vbp vbpc vbnc
xmref bn_raw bn_raw vss vss sg13_lv_nmos w=4u l=1u ng=1 ; one UN, diode for vbn
xmwide bp_raw bn_raw degen vss sg13_lv_nmos w=16u l=1u ng=4
xrdegen degen vss vss rppd w=1u l=54.85u
xmmirror bn_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2
xmpdiode bp_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2
xrshift vdd shift vss rppd w=1u l=185u
xmpcrep bpc_raw bpc_raw shift vdd sg13_lv_pmos w=16u l=0.13u ng=2
xmpcsink bpc_raw bn_raw vss vss sg13_lv_nmos w=4u l=1u ng=1
xmncsource bnc_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2
xmncrep bnc_raw bnc_raw ncbias vss sg13_lv_nmos w=1.8u l=0.18u ng=1
xrncbias ncbias vss vss rppd w=1u l=77u
xmpull start_gate vss vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
xmsense start_gate bn_raw vss vss sg13_lv_nmos w=1u l=1u ng=1
xmstart bp_raw start_gate
+ bn_raw vss sg13_lv_nmos w=0.5u l=4u ng=1 ; small injector, long for low leakage
xrfiltern bn_raw vbn vss rppd w=1u l=1540u
xcfilterna vbn vss cap_cmim w=70.7u l=70.7u
Cw_start_gate start_gate vss 2f ; wire estimate
.ends kutvane_bias
