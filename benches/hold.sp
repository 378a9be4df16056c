Kutvane power-down: a held net and the threshold of en
.include spice/kutvane.spice
Vdd vdd 0 {vdd}
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane

* drive setting, from a logic driver on vdd
.param high_drive=0
Vdrive drive_src 0 {high_drive*vdd}
Rdrive drive_src drive 1k

* ENABLE
* Off for 60 us, then a ramp to vdd over 20 us; the first inverter of the core shows the threshold.
Venable enable_src 0 pwl(0 0 60u 0 80u {vdd})
Renable enable_src enable 1k

* shared net held at the reference by a source behind the wire, so the current into out is the drift
.param rwire=100
Rwire out load {rwire}
Vhold load 0 dc 0.6

.option method=gear reltol=1e-5
.control
save i(vhold) v(enable) v(xdut.xcore.en_x)
tran 20n 80u
set wr_singlescale
set wr_vecnames
wrdata hold.dat i(vhold) v(enable) v(xdut.xcore.en_x)
.endc
.end
