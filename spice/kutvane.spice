* Kutvane reference buffer
.subckt kutvane vdd vss ref sense out high_drive
xbias vdd vss vbn vbp vbpc vbnc kutvane_bias
xcore vdd vss ref sense out out vbn vbp vbpc vbnc high_drive kutvane_core
.ends kutvane
