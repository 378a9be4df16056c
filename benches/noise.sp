Kutvane input-referred noise in unity gain
.include spice/kutvane.spice
Vdd vdd 0 {vdd}
Vref src 0 dc 0.6 ac 1
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
Rwire out load 10
Cload load 0 500p

.option method=gear
.control
op
noise v(load) vref dec 20 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
