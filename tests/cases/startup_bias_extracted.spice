* the bias as an extraction writes it: devices renumbered, one device per finger, dummies with every
* terminal on a supply, resistors in pieces, and the diode of the branch and the injector turned round
.subckt kutvane_bias vdd vss vbn vbp vbpc vbnc
X0 net_80_136_27 net_83_39_59 vss rppd l=96.25u w=1u b=0
X1 vss bn_raw bn_raw vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X2 bp_raw bn_raw degen vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X3 degen bn_raw bp_raw vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X4 bp_raw bn_raw degen vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X5 bp_raw bn_raw degen vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X7 bn_raw bp_raw vdd vdd sg13_lv_pmos ad=2.346p pd=14.48u as=2.346p ps=14.48u w=6.9u l=2u pre_layout=0
X8 vdd bp_raw bn_raw vdd sg13_lv_pmos ad=2.346p pd=14.48u as=2.346p ps=14.48u w=6.9u l=2u pre_layout=0
X9 bp_raw bp_raw vdd vdd sg13_lv_pmos ad=2.346p pd=14.48u as=2.346p ps=14.48u w=6.9u l=2u pre_layout=0
X10 vdd vdd vdd vdd sg13_lv_pmos ad=2.346p pd=14.48u as=2.346p ps=14.48u w=6.9u l=2u pre_layout=0
X11 shift bpc_raw bpc_raw vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X12 bpc_raw bn_raw vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X13 bnc_raw bnc_raw ncbias vss sg13_lv_nmos ad=0.612p pd=4.28u as=0.612p ps=4.28u w=1.8u l=0.18u pre_layout=0
X14 start_gate vss vdd vdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=30u pre_layout=0
X15 start_gate bn_raw vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X16 bn_raw start_gate bp_raw vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X17 net_16_136_27 bn_raw vss rppd l=96.25u w=1u b=0
X18 net_16_136_27 vbn vss rppd l=96.25u w=1u b=0
X19 vbn vss cap_cmim l=70.7u w=70.7u
C0 bn_raw vss 3.1f
C1 start_gate vss 0.8f
.ends kutvane_bias
