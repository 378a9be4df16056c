Kutvane supply rejection in unity gain
.include spice/kutvane.spice
Vdd vdd 0 {vdd} ac 1
Vref src 0 dc 0.6 ac 0
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
Cload load 0 500p

.option method=gear
* same start as the noise bench, which found a non-physical operating point at ff_cold from zero
.nodeset v(load)=0.6 v(out)=0.6
.control
op
set wr_singlescale
set wr_vecnames
wrdata psrr_op.dat v(load) v(ref)
ac dec 20 10 100meg
wrdata psrr.dat v(load) v(vdd)
.endc
.end
