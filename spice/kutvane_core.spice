* Kutvane core: three RSAMC stages, Miller capacitor and v1 damping
.subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc high_drive en

* STAGES
xstage1 vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc kutvane_stage1
xstage2 vdd vss v1 v2 vbp kutvane_stage2
xstage3 vdd vss v1 v2 out high_drive run_on wait wait_b kutvane_stage3

* MILLER CAPACITOR
* Cm = 60 pF as eight 7.5 pF plates of 5,000 um2, because one cap_cmim may hold at most 5625 um2
* (rule MIM.g). 60 pF rather than 50 pF buys back the 3 degrees that the move of the current buffer
* to the NMOS cascode costs at ff_hot, and leaves the second drive setting room for its 2 nF.
* The bottom plates face cmo, the low-impedance side, so their substrate capacitance stays off the buffer node.
* cmo is a port of its own so that the inner loop can be broken there on the extracted core.
XCm1 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm2 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm3 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm4 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm5 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm6 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm7 cm_top cmo cap_cmim w=70.7u l=70.7u
XCm8 cm_top cmo cap_cmim w=70.7u l=70.7u

* MILLER SWITCH
* Opens while the core is off, so Cm keeps its charge across a sleep: cbuf falls by about 0.2 V when the
* mirror stops, and with out high-impedance that would move the net by 0.2 V x Cm / (Cm + CL). Two
* halves in series, with their middle taken to vdd while open: the half on cm_top then sees its gate
* 0.2 V under its source and does not drain Cm, where one switch with its gate at its source's level
* leaked 56 nA out of cm_top, and so out of the net, at ff_hot. Each half is 30 um at the minimum
* length, 61 Ohm in all at tt and 112 Ohm at ss_hot, about a tenth of 1/gmb in the inner loop.
XMcm1 cm_top run_on cm_mid vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMcm2 cbuf run_on cm_mid vss sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMcmp cm_mid run_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the middle at vdd while open

* V1 DAMPING
* 5 kOhm with 5 pF: makes v1 resistive above 6 MHz, so the inner loop (v1, out, Cm, cbuf) crosses over with one
* integrator instead of two; a grounded capacitor alone leaves that loop unstable at 50 pF.
XR1 v1 v1r vss rppd w=1u l=19u
XC1 v1r vss cap_cmim w=57.7u l=57.7u

* POWER-DOWN CLAMPS
* v1 and v2 go to vss and stage 3 holds m12 at vdd, so both output pairs are off whatever high_drive is.
* The v1 clamp sits on the loop's high-impedance node: the shortest device has the highest threshold, so
* its off leakage stays in the pA range at 105 C and its junction adds a few fF to v1.
XMoffv1 v1 en_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the fold current while the bias decays
XMoffv2 v2 en_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes M9's current while the bias decays

* V1 FLOOR
* While the net is far below the reference, the input pair switches fully and v1 falls to vss, taking cbuf
* down with it through XM5A. Leaving that state costs the charge of v1's damping capacitor and of Cm through
* cbuf, and the net overshoots by about 80 mV after a power-up. XMfloorsense is one M10 finger: with
* 1.4 uA from XMfloorsource it trips about 50 mV under the Vgs that M10 has at its own current, and
* XMfloor then holds v1 there. In the running buffer floor sits near vss and XMfloor is off by 0.4 V.
XMfloorsource floor vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1.4 uA at tt, a quarter of one M10 finger's current
XMfloorsense floor v1 vss vss sg13_lv_nmos w=0.42u l=1u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; one M10 finger, tracks the Vgs of M10
XMfloor vdd floor v1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; source on v1
XMofffloor floor en_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; keeps XMfloor off against the v1 clamp in sleep

* WAKE HOLD
* After en rises the output pair stays off and out high-impedance until ready has ramped up on the
* current of XMreadysource, which follows the bias. Meanwhile XMpark joins v1 to v2: M10 then runs as a
* diode beside Md, so v1 and v2 settle at the one level where M10 takes four fifths of M9's current,
* which is their running level, and with v1 there cbuf sits at its running level too. When run_on rises
* the output pair starts balanced, since M11 copies M10 and M13 and M14 are four units of each, and the
* Miller switch joins two nodes at the same level, so the net is not moved.
XMpark v1 run_off v2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; parks v1 on v2 while the core waits; off by 0.5 V when running, pA and a few fF on v1
XMreadysource ready vbp vdd vdd sg13_lv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; about 0.36 uA at tt; at a tenth of that the simulator found no operating point
XMreadycap1 vss ready vss vss sg13_lv_nmos w=11u l=11u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u  ; four gates of 121 um2, about 7 pF once ready is above threshold: run_on about 20 us after en
XMreadycap2 vss ready vss vss sg13_lv_nmos w=11u l=11u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMreadycap3 vss ready vss vss sg13_lv_nmos w=11u l=11u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMreadycap4 vss ready vss vss sg13_lv_nmos w=11u l=11u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
XMreadyreset ready en_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Two inverters square up the slow ramp of ready, so that the park switch opens as the pair starts. Long
* devices: with 0.13 um ones the simulator's time step stalled as ready crossed, at some corners.
XMrdyp1 ready_b ready vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrdyn1 ready_b ready vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpadb vss ready_b vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 25 fF on each inverter output: a slower edge, which the simulator follows
XMpadok vss ready_ok vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdyp2 ready_ok ready_b vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrdyn2 ready_ok ready_b vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* run_on = en_on and ready_ok: a NAND and an inverter, so that en falling stops the core at once; the
* start is drawn out over about 50 ns, where a sharp one stalled the simulator's time step at some corners.
XMrunp1 run_off ready_ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrunp2 run_off en_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrunn1 run_off ready_ok run_mid vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrunn2 run_mid en_on vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; long pull-down pair: run_off falls over tens of ns, which the simulator follows
XMrunp3 run_on run_off vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak: run_on rises over about 30 ns, which the simulator follows with its usual steps
XMrunn3 run_on run_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wait = en_on and run_off, the time between en rising and run_on: a NAND and an inverter.
XMwaitp1 wait_b en_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwaitp2 wait_b run_off vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwaitn1 wait_b en_on wait_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwaitn2 wait_mid run_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwaitp3 wait wait_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwaitn3 wait wait_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EN BUFFER
* Three inverters: en_on and en_off change within a gate delay of each other, sharp even from a slow
* en, so the two output devices turn off together.
XMenp1 en_x en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenn1 en_x en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenp2 en_on en_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenn2 en_on en_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenp3 en_off en_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMenn3 en_off en_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kutvane_core
