Kutvane input-referred noise in unity gain
.include spice/kutvane.spice
Vdd vdd 0 {vdd}
Vref src 0 dc 0.6 ac 1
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

.option method=gear
* start the operating-point search at the follower's own output: from zero, the search at ff_cold
* with 100 Ohm of wire ended on a non-physical point (vbnc at -1.6e14 V)
.nodeset v(load)=0.6 v(out)=0.6
.control
op
noise v(load) vref dec 20 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
