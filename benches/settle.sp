Kutvane settling of 100 mV steps into 500 pF
.include spice/kutvane.spice
Vdd vdd 0 {vdd}
Vref src 0 pwl(0 0.55 2u 0.55 2.01u 0.65 22u 0.65 22.01u 0.55)
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane

* drive setting: 0 for 100 to 500 pF, 1 for 500 pF to 2 nF, from a logic driver on vdd
.param high_drive=0
Vdrive drive_src 0 {high_drive*vdd}
Rdrive drive_src drive 1k

* enable: held on, from a logic driver on vdd
Venable enable_src 0 {vdd}
Renable enable_src enable 1k

.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
.param cload=500p  ; largest load of the base setting
Cload load 0 {cload}

.option method=gear reltol=1e-5
.control
save v(load)
tran 10n 42u
set wr_singlescale
set wr_vecnames
wrdata step.dat v(load)
.endc
.end
