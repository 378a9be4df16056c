* the same core as an extraction writes it: flat, renumbered, a finger turned round, R1 in two pieces
.subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc
X0 vdd vbp v2 vdd sg13_lv_pmos w=24u l=2u ng=4
X1 xstage2_mid v1 v2 vss sg13_lv_nmos w=1.8u l=1u ng=4
X2 xstage2_mid v1 vss vss sg13_lv_nmos w=1u l=1u ng=1
X3 cbuf cmo cap_cmim l=70.7u w=70.7u
X4 cbuf cmo cap_cmim l=70.7u w=70.7u
X5 net_1 v1 vss rppd l=9.5u w=1u b=0
X6 v1r net_1 vss rppd l=9.5u w=1u b=0
X7 v1r vss cap_cmim l=57.7u w=57.7u
X8 vss vss vss vss sg13_lv_nmos w=1u l=1u ng=1
X9 xstage1_fold_a vbpc v1 vdd sg13_lv_pmos w=125u l=0.5u ng=10
X10 v1 vbnc cbuf vss sg13_lv_nmos w=45u l=0.5u ng=9
Cw0 xstage2_mid vss 2f
Cw1 cbuf cmo 68f
.ends kutvane_core
