.subckt kutvane_stage1 vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc

* INPUT PAIR
* Side A (inp) drains into fold_a, side B (inn) into fold.
XM1A fold_a inp tail vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; 40 um2, weak inversion at 15 uA
XM1B fold inn tail vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; matched to XM1A

* TAIL
XM2 tail vbn vss vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u   ; 6 UN, 30 uA

* FOLD SOURCES
XM3A fold_a vbp vdd vdd sg13_lv_pmos w=255u l=3u ng=17 as=50.5p ad=50.5p ps=276.7u pd=276.7u   ; 65 uA at the UP density, 0.19 V Vdsat at 105 C for headroom at 1.08 V, L of 3u for flicker
XM3B fold vbp vdd vdd sg13_lv_pmos w=255u l=3u ng=17 as=50.5p ad=50.5p ps=276.7u pd=276.7u   ; matched to XM3A, 15u fingers (wider ones sit in another threshold bin)

* PMOS CASCODES
XM4A v1 vbpc fold_a vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u   ; 10 UPC, 50 uA, weak inversion for a low Vdsat
XM4B mirror vbpc fold vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=27.5p ad=23.75p ps=154.4u pd=128.8u   ; 10 UPC, 50 uA

* NMOS CASCODED MIRROR
* Level-shifted wide-swing mirror. The diode-side cascode drain (mirror) sits a resistor drop above
* the mirror gates (gate), so both diode-side devices stay saturated where Vgs of XM6 is smaller
* than their two saturation voltages (hot and fast). XMSG, a diode on gate, draws the current for
* that drop, and XMSA copies it on the output side so both sides stay matched. XMSG is shorter than
* XM6, so at the same Vgs it runs in weaker inversion and keeps 50 mV over its own Vdsat at ff, wcs
* and 105 C, where Vgs of XM6 is lowest.
* XM5A is the current buffer of the compensation: Cm returns into its source, cbuf, which sits at
* vbnc less a Vgs and so follows vss. On the PMOS cascode's source it followed vdd, and every
* supply ripple reached v1 through Cm, leaving a rejection no better than the loop gain.
XM5A v1 vbnc cbuf vss sg13_lv_nmos w=45u l=0.5u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u   ; 50 uA at tt, gmb near 1 mA/V
XM5B mirror vbnc lower_b vss sg13_lv_nmos w=43.65u l=0.5u ng=9 as=9.021p ad=9.021p ps=52.52u pd=52.52u   ; 16 of the 16.5 XM6 fingers of XM5A, same density
XM6A cbuf gate vss vss sg13_lv_nmos w=80u l=3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u   ; W/L of 27 for a low Vdsat at 70 uA (ff_hot), 240 um2 against flicker noise
XM6B lower_b gate vss vss sg13_lv_nmos w=80u l=3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u   ; matched to XM6A
XMSA cbuf gate vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; copy of XMSG
XMSG gate gate vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; shift current, short for a higher threshold than XM6
XRS mirror gate vss rppd w=0.5u l=343u   ; 178 kOhm shift, seven 49 um pieces when drawn
XCS mirror gate cap_cmim w=51.6u l=51.6u   ; 4 pF bypass of XRS: without it the mirror's own loop peaks and the outer gain margin loses about 10 dB

.ends kutvane_stage1
