Kutvane open loop: outer loop broken at sense, inner loop broken at the Cm plate
* The core's own configuration lists kutvane_core alone, so the bias comes from its schematic here.
.include ../spice/kutvane_bias.spice
Vdd vdd 0 {vdd}
Vref src 0 dc 0.6 ac 1
Rsrc src ref 1k

xbias vdd 0 vbn vbp vbpc vbnc enable kutvane_bias
xcore vdd 0 ref sense out cmo vbn vbp vbpc vbnc drive enable kutvane_core

* drive setting: 0 for 100 to 500 pF, 1 for 500 pF to 2 nF, from a logic driver on vdd
.param high_drive=0
Vdrive drive_src 0 {high_drive*vdd}
Rdrive drive_src drive 1k

* enable: held on, from a logic driver on vdd
Venable enable_src 0 {vdd}
Renable enable_src enable 1k

* shared net: wire from the pin to the sensed load, then the decoupling
.param rwire=100  ; largest wire resistance that the datasheet allows
Rwire out load {rwire}
Cload load 0 {cload}

* outer loop closed at DC only
Rdc load sense 1meg
Cdc sense 0 1k

* inner loop probe: series source from out to the Cm plate, shunt source into the plate
Vprobe cmo out dc 0 ac 0
Iprobe 0 cmo dc 0 ac 0

.option method=gear
.control
op
set wr_singlescale
set wr_vecnames

ac dec 40 0.01 1g
wrdata outer.dat v(load) v(ref)

alter vref acmag=0
alter vprobe acmag=1
ac dec 40 1 10g
wrdata inner_v.dat v(cmo) i(vprobe)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 10g
wrdata inner_i.dat v(cmo) i(vprobe)
.endc
.end
