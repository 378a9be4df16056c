* hierarchical core: stage nets inside and through a port, Cm in two plates, the damping network, a wire load
.subckt kutvane_stage1 vdd vss v1 cbuf vbpc vbnc
XM4A v1 vbpc fold_a vdd sg13_lv_pmos w=125u l=0.5u ng=10
XM5A v1 vbnc cbuf vss sg13_lv_nmos w=45u l=0.5u ng=9
.ends kutvane_stage1
.subckt kutvane_stage2 vdd vss v1 v2 vbp
XM9 v2 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4
XM10 v2 v1 mid vss sg13_lv_nmos w=1.8u l=1u ng=4
XMx mid v1 vss vss sg13_lv_nmos w=1u l=1u ng=1
Cw mid vss 2f
.ends kutvane_stage2
.subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc
xstage2 vdd vss v1 v2 vbp kutvane_stage2
xstage1 vdd vss v1 cbuf vbpc vbnc kutvane_stage1
XCm1 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm2 cbuf cmo cap_cmim w=70.7u l=70.7u
XR1 v1 v1r vss rppd w=1u l=19u
XC1 v1r vss cap_cmim w=57.7u l=57.7u
.ends kutvane_core
