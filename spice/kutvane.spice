* Kutvane reference buffer
.subckt kutvane vdd vss ref sense out high_drive en
xbias vdd vss vbn vbp vbpc vbnc en kutvane_bias
xcore vdd vss ref sense out out vbn vbp vbpc vbnc high_drive en kutvane_core
.ends kutvane
