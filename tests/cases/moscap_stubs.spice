* Ideal stand-ins for the kit's devices and the bias cell. Each MOS is its gate capacitance
* (NMOS at the density that the test sets, PMOS 8 fF/um2) with a fixed gate current toward its rail (NMOS 2, PMOS 3 pA/um2).
.param vdd=1.2
.subckt kutvane_bias vdd vss vbn vbp vbpc vbnc en
Vbn vbn vss dc 0.3
Vbp vdd vbp dc 0.45
Vbpc vdd vbpc dc 0.7
Vbnc vbnc vss dc 0.55
.ends kutvane_bias
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Cgate g s {NMOS_DENSITY*w*l*1e12}
Igate g s dc {2p*w*l*1e12}
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Cgate g s {8f*w*l*1e12}
Igate s g dc {3p*w*l*1e12}
.ends sg13_lv_pmos
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus {1.5f*w*l*1e12}
.ends cap_cmim
.subckt rppd a b bulk w=1u l=1u
R1 a b 400k
.ends rppd
