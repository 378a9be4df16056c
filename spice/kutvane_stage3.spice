.subckt kutvane_stage3 vdd vss v1 v2 out high_drive run_on wait wait_b

* LEVEL SHIFT
XM11 m12 v2 vss vss sg13_lv_nmos w=1.68u l=1u ng=4 as=0.445p ad=0.319p ps=4.64u pd=3.2u  ; copy of M10
XM12 m12 m12 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; mirror diode, gm/Id near 10
XMoffm12 m12 run_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds m12 at vdd in sleep, where M12 alone would leave it 0.1 V under

* OUTPUT PAIR
* Short PMOS length keeps the M12 node pole far above the inner loop.
XM13 out m12 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; four M12 units
XM14 out v1 main_down vss sg13_lv_nmos w=6.72u l=1u ng=16 as=1.403p ad=1.277p ps=14.2u pd=12.8u  ; four M10 units, feedforward

* SECOND OUTPUT PAIR, HIGH DRIVE
* Gates on m12 and v1 as the first pair, so gmf stays equal to gm3 and the output transconductance is
* three times gm3 in high drive: the output pole at 2 nF then sits where the base setting has it at 500 pF.
XM13X out m12 up_rail vdd sg13_lv_pmos w=48u l=0.5u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u  ; eight M12 units
XM14X out v1 down_rail vss sg13_lv_nmos w=13.44u l=1u ng=32 as=2.68p ad=2.554p ps=27.04u pd=25.6u  ; eight M10 units

* The first pair's NMOS switch keeps M14 off while the core waits after en rises, with v1 parked at its
* running level; M13 is then off through the hold on m12. 20 um at the minimum length: about 40 Ohm at
* ss_cold, 2.5 mV at M14's idle current, 2 % off M14's gm.
XMSDm main_down run_on vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* The switches sit in the sources, so an off pair floats only its own source node and never the output.
* Minimum length: the kit's short devices have the highest threshold, which keeps the off leakage low.
XMSU up_rail drive_b vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u  ; under 20 mV at the pair's slewing current
XMSD down_rail drive_on vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; under 20 mV at the pair's slewing current

* SOURCE RAILS WHILE THE CORE WAITS
* Between en rising and run_on, v1 is parked at its running level with out high-impedance, and the pairs'
* off leakage would move the held net for the whole wait. Each switched source is then taken to the far
* rail, so the output device between it and out sees its gate beyond its source and stops leaking; the
* switch's own leakage runs between the rails, outside the net, and only while the core waits. In sleep
* they are off, since that leakage between the rails would count in the power-down current. Off while
* running, so they add only a junction to each source node.
XMupm main_down wait_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMupx down_rail wait_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdnx up_rail wait vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH DRIVE
* high_drive and en_on meet in a NAND, and two inverters follow, so both switches change within a gate
* delay of each other even when high_drive moves slowly. With the NMOS switch on high_drive and the PMOS
* switch on one inverter, a 1 us edge left one half of the second pair running alone for a few hundred ns.
XMnandp1 drive_n high_drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnandp2 drive_n run_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnandn1 drive_n high_drive nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnandn2 nand_mid run_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdrp drive_on drive_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; drives XMSD and the last inverter
XMdrn drive_on drive_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdbp drive_b drive_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; drives XMSU, about 0.3 pF
XMdbn drive_b drive_on vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends kutvane_stage3
