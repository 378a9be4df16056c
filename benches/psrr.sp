Kutvane supply rejection in unity gain, ripple on vdd and on vss
.include spice/kutvane.spice
Vdd vdd 0 {vdd} ac 1
* the buffer's vss pin alone takes the second ripple; sources and load stay on the quiet ground
Vss vssb 0 dc 0 ac 0
Vref src 0 dc 0.6 ac 0
Rsrc src ref 1k
xdut vdd vssb ref load out drive enable kutvane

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

.option method=gear
* same start as the noise bench, which found a non-physical operating point at ff_cold from zero
.nodeset v(load)=0.6 v(out)=0.6
.save v(load) v(ref) v(vdd) v(vssb)
.control
op
set wr_singlescale
set wr_vecnames
wrdata psrr_op.dat v(load) v(ref)

ac dec 20 10 100meg
wrdata psrr.dat v(load) v(vdd)

alter vdd acmag=0
alter vss acmag=1
ac dec 20 10 100meg
wrdata psrr_vss.dat v(load) v(vssb)
.endc
.end
