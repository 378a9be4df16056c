* hierarchical core and bias, as the schematic netlist holds them
.subckt kutvane_stage1 vdd vss v1 cbuf
XM5A v1 vbnc cbuf vss sg13_lv_nmos w=45u l=0.5u ng=9
XM4A v1 vbpc
+ fold_a vdd sg13_lv_pmos w=125u l=0.5u ng=10
.ends kutvane_stage1
.subckt kutvane_core vdd vss out
xstage1 vdd vss v1 cbuf kutvane_stage1
XM14 out v1 vss vss sg13_lv_nmos w=7.2u l=1u ng=16
XC1 v1r vss cap_cmim w=57.7u l=57.7u
.ends kutvane_core
.subckt kutvane_bias vdd vss
xmref bn bn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmstart bp start_gate bn vss sg13_lv_nmos w=0.5u l=4u ng=1
.ends kutvane_bias
.subckt kutvane vdd vss out
xbias vdd vss kutvane_bias
xcore vdd vss out kutvane_core
.ends kutvane
