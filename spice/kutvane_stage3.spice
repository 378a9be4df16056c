.subckt kutvane_stage3 vdd vss v1 v2 out

* LEVEL SHIFT
XM11 m12 v2 vss vss sg13_lv_nmos w=1.68u l=1u ng=4 as=0.445p ad=0.319p ps=4.64u pd=3.2u  ; copy of M10
XM12 m12 m12 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; mirror diode, gm/Id near 10

* OUTPUT PAIR
* Short PMOS length keeps the M12 node pole far above the inner loop.
XM13 out m12 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; four M12 units
XM14 out v1 vss vss sg13_lv_nmos w=6.72u l=1u ng=16 as=1.403p ad=1.277p ps=14.2u pd=12.8u  ; four M10 units, feedforward

.ends kutvane_stage3
