.subckt kutvane_stage2 vdd vss v1 v2 vbp

* LOAD
XM9 v2 vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; four UP units, 20 uA
XMd v2 v2 vss vss sg13_lv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  ; one M10 finger, takes 4 uA

* GAIN DEVICE
* Four fingers of the Md unit, so v2 follows v1 at equal current density. A third would leave the gain
* near 2.6 once the drain conductances of M9, M10 and Md are counted, a quarter gives about 3.3.
* L = 1u centres v1 between 0.40 V (ff_hot) and 0.60 V (ss_cold).
XM10 v2 v1 vss vss sg13_lv_nmos w=1.8u l=1u ng=4 as=0.477p ad=0.342p ps=4.82u pd=3.32u  ; 16 uA, gm/Id near 8

.ends kutvane_stage2
