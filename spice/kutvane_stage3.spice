.subckt kutvane_stage3 vdd vss v1 v2 out high_drive

* LEVEL SHIFT
XM11 m12 v2 vss vss sg13_lv_nmos w=1.68u l=1u ng=4 as=0.445p ad=0.319p ps=4.64u pd=3.2u  ; copy of M10
XM12 m12 m12 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; mirror diode, gm/Id near 10

* OUTPUT PAIR
* Short PMOS length keeps the M12 node pole far above the inner loop.
XM13 out m12 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; four M12 units
XM14 out v1 vss vss sg13_lv_nmos w=6.72u l=1u ng=16 as=1.403p ad=1.277p ps=14.2u pd=12.8u  ; four M10 units, feedforward

* SECOND OUTPUT PAIR, HIGH DRIVE
* Gates on m12 and v1 as the first pair, so gmf stays equal to gm3 and the output transconductance is
* three times gm3 in high drive: the output pole at 2 nF then sits where the base setting has it at 500 pF.
XM13X out m12 up_rail vdd sg13_lv_pmos w=48u l=0.5u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u  ; eight M12 units
XM14X out v1 down_rail vss sg13_lv_nmos w=13.44u l=1u ng=32 as=2.68p ad=2.554p ps=27.04u pd=25.6u  ; eight M10 units

* The switches sit in the sources, so an off pair floats only its own source node and never the output.
* Minimum length: the kit's short devices have the highest threshold, which keeps the off leakage low.
XMSU up_rail drive_b vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u  ; under 20 mV at the pair's slewing current
XMSD down_rail high_drive vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; under 20 mV at the pair's slewing current

* COMPLEMENT OF HIGH_DRIVE
XMIP drive_b high_drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the PMOS switch gate
XMIN drive_b high_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kutvane_stage3
