Kutvane idle supply current
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
Cload load 0 500p

.option method=gear reltol=1e-5
.control
save v(load) v(ref) i(vdd)
tran 20n 100u
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(load) v(ref) i(vdd)
.endc
.end
