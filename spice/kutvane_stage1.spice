.subckt kutvane_stage1 vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc

* INPUT PAIR
* Side A (inp) drains into cbuf, side B (inn) into fold.
XM1A cbuf inp tail vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; 40 um2, weak inversion at 15 uA
XM1B fold inn tail vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; matched to XM1A

* TAIL
XM2 tail vbn vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u   ; 6 UN, 30 uA

* FOLD SOURCES
XM3A cbuf vbp vdd vdd sg13_lv_pmos w=117u l=3u ng=13 as=23.58p ad=23.58p ps=131.24u pd=131.24u   ; 65 uA at the UP density, L of 3u for low flicker noise
XM3B fold vbp vdd vdd sg13_lv_pmos w=117u l=3u ng=13 as=23.58p ad=23.58p ps=131.24u pd=131.24u   ; 65 uA at the UP density, L of 3u for low flicker noise

* PMOS CASCODES
* XM4A is the current buffer of the compensation, so cbuf stays a low-impedance node.
XM4A v1 vbpc cbuf vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u   ; 10 UPC, 50 uA
XM4B mirror vbpc fold vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u   ; 10 UPC, 50 uA

* NMOS CASCODED MIRROR
* Wide-swing connection: the mirror gates hang on the drain of the diode-side cascode.
XM5A v1 vbnc lower_a vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u   ; 10 UNC, 50 uA
XM5B mirror vbnc lower_b vss sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u   ; 10 UNC, 50 uA
XM6A lower_a mirror vss vss sg13_lv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   ; 50 uA; W/L of 5 puts Vgs - Vdsat high enough that XM5B on the diode side stays saturated, L of 2u keeps its flicker noise low
XM6B lower_b mirror vss vss sg13_lv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   ; matched to XM6A, diode side

* WIRING
Cw_cbuf cbuf vss 20f   ; wire estimate
Cw_fold fold vss 15f   ; wire estimate
Cw_tail tail vss 10f   ; wire estimate
Cw_mirror mirror vss 20f   ; wire estimate
Cw_lower_a lower_a vss 5f   ; wire estimate
Cw_lower_b lower_b vss 5f   ; wire estimate
Cw_v1 v1 vss 15f   ; wire estimate

.ends kutvane_stage1
