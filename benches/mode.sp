Kutvane drive-setting change while holding the reference
.include spice/kutvane.spice
Vdd vdd 0 {vdd}
Vref src 0 dc 0.6
Rsrc src ref 1k
xdut vdd 0 ref load out drive enable kutvane

* MODE CHANGE
* high_drive rises at 10 us and falls at 30 us, with edges of {edge} from a logic driver on vdd.
.param edge=10n
Vdrive drive_src 0 pwl(0 0 10u 0 {10u+edge} {vdd} 30u {vdd} {30u+edge} 0)
Rdrive drive_src drive 1k

* enable: held on, from a logic driver on vdd
Venable enable_src 0 {vdd}
Renable enable_src enable 1k

.param rwire=25  ; largest wire of the high-drive setting, at every load
Rwire out load {rwire}
Cload load 0 {cload}

.option method=gear reltol=1e-5
* same start as the noise bench, which found a non-physical operating point at ff_cold from zero
.nodeset v(load)=0.6 v(out)=0.6
.control
save v(load) v(ref) v(drive)
tran 200n 50u
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(load) v(ref) v(drive)
.endc
.end
