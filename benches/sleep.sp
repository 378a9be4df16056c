Kutvane power-down: sleep and wake
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane

* drive setting: 0 for 100 to 500 pF, 1 for 500 pF to 2 nF, from a logic driver on vdd
.param high_drive=0
Vdrive drive_src 0 pwl(0 0 10u {high_drive*vdd})
Rdrive drive_src drive 1k

* ENABLE
* Off through the power-up, on at 60 us with the net at 0 V, off at 105 us while the buffer holds the
* reference, on again at 125 us with the net where the sleep left it. Edges of {edge} from a logic
* driver on vdd. The first sleep is long, because the bias lines' filters charge to their off rails
* over about 30 us and their current would count as power-down current.
.param edge=10n
Venable enable_src 0 pwl(0 0 60u 0 {60u+edge} {vdd} 105u {vdd} {105u+edge} 0 125u 0 {125u+edge} {vdd})
Renable enable_src enable 1k

.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
.param cload=500p  ; largest load of the base setting
Cload load 0 {cload}

.option method=gear reltol=1e-5
.control
save v(load) v(ref) v(enable) i(vdd)
tran 200n 170u
set wr_singlescale
set wr_vecnames
wrdata sleep.dat v(load) v(ref) v(enable) i(vdd)
.endc
.end
