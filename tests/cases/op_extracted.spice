* flat core as an extraction writes it: stage nets flattened, devices renumbered, a dummy with drain on source
.subckt kutvane_core vdd vss out
X0 v1 vbnc cbuf vss sg13_lv_nmos w=45u l=0.5u ng=9
X1 xstage1_fold vbpc vdd vdd sg13_lv_pmos w=125u l=0.5u ng=10
X2 out v1 vss vss sg13_lv_nmos w=7.2u l=1u ng=16
X3 vss vss vss vss sg13_lv_nmos w=1u l=1u ng=1
C0 v1 vss 1.5f
.ends kutvane_core
.subckt kutvane_bias vdd vss
xmref bn bn vss vss sg13_lv_nmos w=4u l=1u ng=1
.ends kutvane_bias
.subckt kutvane vdd vss out
xbias vdd vss kutvane_bias
xcore vdd vss out kutvane_core
.ends kutvane
