* Kutvane core: three RSAMC stages, Miller capacitor and v1 damping
.subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc high_drive

* STAGES
xstage1 vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc kutvane_stage1
xstage2 vdd vss v1 v2 vbp kutvane_stage2
xstage3 vdd vss v1 v2 out high_drive kutvane_stage3

* MILLER CAPACITOR
* Cm = 60 pF as eight 7.5 pF plates of 5,000 um2, because one cap_cmim may hold at most 5625 um2
* (rule MIM.g). 60 pF rather than 50 pF buys back the 3 degrees that the move of the current buffer
* to the NMOS cascode costs at ff_hot, and leaves the second drive setting room for its 2 nF.
* The bottom plates face cmo, the low-impedance side, so their substrate capacitance stays off cbuf.
* cmo is a port of its own so that the inner loop can be broken there on the extracted core.
XCm1 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm2 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm3 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm4 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm5 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm6 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm7 cbuf cmo cap_cmim w=70.7u l=70.7u
XCm8 cbuf cmo cap_cmim w=70.7u l=70.7u

* V1 DAMPING
* 5 kOhm with 5 pF: makes v1 resistive above 6 MHz, so the inner loop (v1, out, Cm, cbuf) crosses over with one
* integrator instead of two; a grounded capacitor alone leaves that loop unstable at 50 pF.
XR1 v1 v1r vss rppd w=1u l=19u
XC1 v1r vss cap_cmim w=57.7u l=57.7u

.ends kutvane_core
