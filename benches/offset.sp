Kutvane offset from power-up, mismatch samples
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane

* drive setting: 0 for 100 to 500 pF, 1 for 500 pF to 2 nF, from a logic driver on vdd
.param high_drive=0
Vdrive drive_src 0 pwl(0 0 10u {high_drive*vdd})
Rdrive drive_src drive 1k

* enable: held on, from a logic driver on vdd
Venable enable_src 0 pwl(0 0 10u {vdd})
Renable enable_src enable 1k

.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
.param cload=500p  ; largest load of the base setting
Cload load 0 {cload}

.option method=gear reltol=1e-5
.control
save v(load) v(ref) i(vdd)
tran 200n 100u
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(load) v(ref) i(vdd)
.endc
.end
