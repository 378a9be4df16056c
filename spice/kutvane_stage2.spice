.subckt kutvane_stage2 vdd vss v1 v2 vbp

* LOAD
XM9 v2 vbp vdd vdd sg13_lv_pmos w=52u l=2u ng=8 as=12.4p ad=9.9p ps=70.2u pd=55.2u  ; four UP units less 6 %, 20 uA, for idle current under 400 uA at ff_hot
XMd v2 v2 vss vss sg13_lv_nmos w=0.42u l=1u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; one M10 finger, takes 4 uA

* GAIN DEVICE
* Four fingers of the Md unit, so v2 follows v1 at equal current density. A third would leave the gain
* near 2.6 once the drain conductances of M9, M10 and Md are counted, a quarter gives about 3.3.
* L = 1u centres v1 between 0.40 V (ff_hot) and 0.60 V (ss_cold). The 0.42u fingers set v1 where both
* stage-1 stacks keep their margins at 105 C and 1.08 V: ff with wcs needs it high, ss with bcs low.
XM10 v2 v1 vss vss sg13_lv_nmos w=1.68u l=1u ng=4 as=0.445p ad=0.319p ps=4.64u pd=3.2u  ; 16 uA, gm/Id near 8

.ends kutvane_stage2
