Kutvane MOS capacitors on the bias lines
.include spice/kutvane_bias.spice
Vdd vdd 0 dc {vdd}
xbias vdd 0 vbn vbp vbpc vbnc enable kutvane_bias
Venable enable 0 dc {vdd}

.param f_test=100k
.param c_filter=15p
.param mos_w=10u
.param mos_l=10u
.param mim_w=70.7u
.csparam f_test={f_test}
.csparam c_filter={c_filter}
.csparam mos_w={mos_w}
.csparam mos_l={mos_l}
.csparam mim_w={mim_w}

* LINE COPIES
* Each gate sees a copy of its line, so the bias keeps its own load. The 0 V source in series
* carries the 1 V AC drive and reads the gate current.
Engate ngate_dc 0 vbn 0 1
Vngate ngate ngate_dc dc 0 ac 1
Epgate pgate_dc vdd vbp vdd 1
Vpgate pgate pgate_dc dc 0 ac 1
Epcgate pcgate_dc vdd vbpc vdd 1
Vpcgate pcgate pcgate_dc dc 0 ac 1
Encgate ncgate_dc 0 vbnc 0 1
Vncgate ncgate ncgate_dc dc 0 ac 1

* TEST CAPACITORS
* NMOS with drain, source and body on vss; PMOS in a well on vdd
xmn 0 ngate 0 0 sg13_lv_nmos w={mos_w} l={mos_l} ng=1 as={mos_w*0.34u} ad={mos_w*0.34u} ps={2*(mos_w+0.34u)} pd={2*(mos_w+0.34u)}
xmp vdd pgate vdd vdd sg13_lv_pmos w={mos_w} l={mos_l} ng=1 as={mos_w*0.34u} ad={mos_w*0.34u} ps={2*(mos_w+0.34u)} pd={2*(mos_w+0.34u)}
xmpc vdd pcgate vdd vdd sg13_lv_pmos w={mos_w} l={mos_l} ng=1 as={mos_w*0.34u} ad={mos_w*0.34u} ps={2*(mos_w+0.34u)} pd={2*(mos_w+0.34u)}
xmnc 0 ncgate 0 0 sg13_lv_nmos w={mos_w} l={mos_l} ng=1 as={mos_w*0.34u} ad={mos_w*0.34u} ps={2*(mos_w+0.34u)} pd={2*(mos_w+0.34u)}

* MIM REFERENCE
Vmim mim 0 dc 0 ac 1
xcmim mim 0 cap_cmim w={mim_w} l={mim_w}

* FILTER RESISTOR
* Same rppd as the line filters, read with 10 mV across it
Vrfilter rtop 0 dc 10m
xrfilter rtop 0 0 rppd w=1u l=1540u

* CORE GATES
* Copies of the core's devices whose gates hang on the lines, with their drains and sources on
* the rail. The cascodes (vbpc, vbnc) see a smaller gate voltage in the core, because their
* sources sit above the rail there, so their figures are upper bounds.
Vcore_n core_n ngate_dc dc 0
xcm2 0 core_n 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
Vcore_p core_p pgate_dc dc 0
xcm3a vdd core_p vdd vdd sg13_lv_pmos w=255u l=3u ng=17 as=50.5p ad=50.5p ps=276.7u pd=276.7u
xcm3b vdd core_p vdd vdd sg13_lv_pmos w=255u l=3u ng=17 as=50.5p ad=50.5p ps=276.7u pd=276.7u
xcm9 vdd core_p vdd vdd sg13_lv_pmos w=52u l=2u ng=8 as=12.4p ad=9.9p ps=70.2u pd=55.2u
Vcore_pc core_pc pcgate_dc dc 0
xcm4a vdd core_pc vdd vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u
xcm4b vdd core_pc vdd vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u
Vcore_nc core_nc ncgate_dc dc 0
xcm5a 0 core_nc 0 0 sg13_lv_nmos w=45u l=0.5u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u
xcm5b 0 core_nc 0 0 sg13_lv_nmos w=43.65u l=0.5u ng=9 as=9.021p ad=9.021p ps=52.52u pd=52.52u

.option method=gear reltol=1e-5
.control
op
let r_filter = 10m / -i(vrfilter)

* LINE VOLTAGES FROM THEIR RAILS
let vbn_v = v(vbn)
let vbp_v = v(vdd) - v(vbp)
let vbpc_v = v(vdd) - v(vbpc)
let vbnc_v = v(vbnc)

* GATE CURRENT TOWARD THE RAIL
* A ngspice source current runs from + to - inside the source, so -i() flows into the gate.
* NMOS gates draw the line down to vss, PMOS gates push it up to vdd, so the PMOS sign turns.
let vbn_ig = -i(vngate)
let vbp_ig = i(vpgate)
let vbpc_ig = i(vpcgate)
let vbnc_ig = -i(vncgate)
let vbn_core_ig = -i(vcore_n)
let vbp_core_ig = i(vcore_p)
let vbpc_core_ig = i(vcore_pc)
let vbnc_core_ig = -i(vcore_nc)

ac lin 1 $&f_test $&f_test
let omega = 2 * pi * f_test
let vbn_c = imag(-i(vngate)) / omega
let vbp_c = imag(-i(vpgate)) / omega
let vbpc_c = imag(-i(vpcgate)) / omega
let vbnc_c = imag(-i(vncgate)) / omega
let mim_c = imag(-i(vmim)) / omega
setplot op1

* FIGURES
let gate_um2 = mos_w * mos_l * 1e12
let mim_density = ac1.mim_c * 1e15 / (mim_w * mim_w * 1e12)
let mim_area = c_filter * 1e15 / mim_density
foreach line vbn vbp vbpc vbnc
  let volts = {$line}_v
  let density = ac1.{$line}_c * 1e15 / gate_um2
  let leak = {$line}_ig * 1e12 / gate_um2
  let area = c_filter * 1e15 / density
  let shift = leak * 1e-12 * area * r_filter * 1e3
  let core_shift = {$line}_core_ig * r_filter * 1e3
  echo {$line}_v = $&volts
  echo {$line}_density = $&density
  echo {$line}_leak = $&leak
  echo {$line}_area = $&area
  echo {$line}_shift = $&shift
  echo {$line}_core_shift = $&core_shift

  * A failed let keeps the old vector, so the next line must not find this one.
  unlet volts density leak area shift core_shift
end
let filter_kohm = r_filter / 1k
echo filter_kohm = $&filter_kohm
echo mim_density = $&mim_density
echo mim_area = $&mim_area
.endc
.end
