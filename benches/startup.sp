Kutvane start-up from a supply ramp
.include spice/kutvane.spice
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out kutvane
.param rwire=100  ; largest wire resistance from the pin to the sensed load that the datasheet allows
Rwire out load {rwire}
Cload load 0 500p

.option method=gear reltol=1e-4
.tran 50n {ramp + 150u}
.save v(load) v(ref) i(vdd) @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids] @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
.control
run
let startup = @n.xdut.xbias.xmstart.nsg13_lv_nmos[ids]
let branch = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(load) v(ref) i(vdd) startup branch
.endc
.end
