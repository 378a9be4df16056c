Kutvane output error from power-up
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref src 0 dc {vref}
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
Rwire out load 10   ; wire from the pin to the sensed load (review case: sense at the load)
Cload load 0 500p

.option method=gear reltol=1e-5
.control
save v(load) v(ref) i(vdd)
tran 20n 150u
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(load) v(ref) i(vdd)
.endc
.end
