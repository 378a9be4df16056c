.subckt kutvane_bias vdd vss vbn vbp vbpc vbnc en

* BETA MULTIPLIER
xmref bn_raw bn_raw vss vss sg13_lv_nmos w=4u l=1u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} ; one UN, diode for vbn
xmwide bp_raw bn_raw degen vss sg13_lv_nmos w=16u l=1u ng=4 as={(2*0.34u+0.38u)*4u} ad={2*0.38u*4u} ps={4*(4u+0.34u)+2*(4u+0.38u)} pd={4*(4u+0.38u)} ; four UN fingers, K = 4
xrdegen degen vss vss rppd w=1u l=54.85u ; 14.3 kOhm, sets 5 uA at tt
xmmirror bn_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2 as={2*6.9u*0.34u} ad={6.9u*0.34u} ps={4*(6.9u+0.34u)} pd={2*(6.9u+0.34u)} ; one UP
xmpdiode bp_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2 as={2*6.9u*0.34u} ad={6.9u*0.34u} ps={4*(6.9u+0.34u)} pd={2*(6.9u+0.34u)} ; one UP, diode for vbp

* PMOS CASCODE BIAS
* The fold sources get the xrshift drop plus the Vsg of xmpcrep less that of the stage cascodes as
* their Vsd. The drop follows the bias current, the short replica adds a part that falls less with
* temperature, so the fold sources keep their margin cold while the cascodes keep theirs at 105 C.
xrshift vdd shift vss rppd w=1u l=185u ; 48 kOhm
xmpcrep bpc_raw bpc_raw shift vdd sg13_lv_pmos w=16u l=0.13u ng=2 as={2*8u*0.34u} ad={8u*0.34u} ps={4*(8u+0.34u)} pd={2*(8u+0.34u)} ; short, for a higher threshold than the cascodes
xmpcsink bpc_raw bn_raw vss vss sg13_lv_nmos w=4u l=1u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} ; one UN sink

* NMOS CASCODE BIAS
* The mirror devices of stage 1 see vbnc less the Vgs of their cascodes as Vds. xmncrep runs at the
* cascode density with a short channel, so its Vgs sits 0.10 to 0.11 V above the cascodes' at every
* corner; the xrncbias drop adds a part that grows with the bias current, as the mirror's Vdsat does.
xmncsource bnc_raw bp_raw vdd vdd sg13_lv_pmos w=13.8u l=2u ng=2 as={2*6.9u*0.34u} ad={6.9u*0.34u} ps={4*(6.9u+0.34u)} pd={2*(6.9u+0.34u)} ; one UP source
xmncrep bnc_raw bnc_raw ncbias vss sg13_lv_nmos w=1.8u l=0.18u ng=1 as={1.8u*0.34u} ad={1.8u*0.34u} ps={2*(1.8u+0.34u)} pd={2*(1.8u+0.34u)} ; W/L of one UNC, short for a higher threshold
xrncbias ncbias vss vss rppd w=1u l=77u ; 20 kOhm

* START-UP
* xmstart has its source on bn_raw, so once the core runs its Vgs is about -0.3 V
* and its leakage stays in the pA range even at 105 C.
xmpull start_gate en_off vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)} ; weak pull-up, under 0.35 uA
xmsense start_gate bn_raw vss vss sg13_lv_nmos w=1u l=1u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} ; quarter UN, outpulls xmpull when running
xmstart bp_raw start_gate bn_raw vss sg13_lv_nmos w=0.5u l=4u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} ; small injector, long for low leakage

* POWER-DOWN
* en low holds the multiplier off at both raw nodes. xmpull is gated off by en_off together with the
* start_gate clamp, since with its gate on vss it would pour its 0.1 to 0.35 uA into the clamp for the
* whole sleep. The cascode-bias branches stop with the multiplier, and the four lines follow their raw
* nodes through the filters. Short devices: the kit's 0.13 um devices have the highest threshold, so
* their off leakage on the raw nodes stays in the pA range at 105 C.
xmoffp bp_raw en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} ; holds bp_raw at vdd
xmoffn bn_raw en_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} ; holds bn_raw at vss
xmoffs start_gate en_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as={0.5u*0.34u} ad={0.5u*0.34u} ps={2*(0.5u+0.34u)} pd={2*(0.5u+0.34u)} ; keeps the injector from restarting the multiplier

* EN BUFFER
* Two inverters, so the clamps see sharp edges even from a slow en.
xmenp1 en_off en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
xmenn1 en_off en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}
xmenp2 en_on en_off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)}
xmenn2 en_on en_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)}

* OUTPUT FILTERS
* 400 kOhm with 15 pF, corner near 26 kHz. The bias lines carried most of the noise left at 100 kHz
* on the extracted core; start-up still ends within 25 us. Each 15 pF is two plates, because one
* cap_cmim may hold at most 5625 um2 (rule MIM.g).
xrfiltern bn_raw vbn vss rppd w=1u l=1540u
xcfilterna vbn vss cap_cmim w=70.7u l=70.7u
xcfilternb vbn vss cap_cmim w=70.7u l=70.7u
xrfilterp bp_raw vbp vss rppd w=1u l=1540u
xcfilterpa vbp vdd cap_cmim w=70.7u l=70.7u
xcfilterpb vbp vdd cap_cmim w=70.7u l=70.7u
xrfilterpc bpc_raw vbpc vss rppd w=1u l=1540u
xcfilterpca vbpc vdd cap_cmim w=70.7u l=70.7u
xcfilterpcb vbpc vdd cap_cmim w=70.7u l=70.7u
xrfilternc bnc_raw vbnc vss rppd w=1u l=1540u
xcfilternca vbnc vss cap_cmim w=70.7u l=70.7u
xcfilterncb vbnc vss cap_cmim w=70.7u l=70.7u

.ends kutvane_bias
