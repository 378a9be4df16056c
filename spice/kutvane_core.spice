* Kutvane core: three RSAMC stages, Miller capacitor and v1 damping
.subckt kutvane_core vdd vss inp inn out cmo vbn vbp vbpc vbnc

* STAGES
xstage1 vdd vss inp inn v1 cbuf vbn vbp vbpc vbnc kutvane_stage1
xstage2 vdd vss v1 v2 vbp kutvane_stage2
xstage3 vdd vss v1 v2 out kutvane_stage3

* MILLER CAPACITOR
* Cm = 50 pF as eight 6.25 pF plates, because one cap_cmim may hold at most 5625 um2 (rule MIM.g).
* The bottom plates face cmo, the low-impedance side, so their substrate capacitance stays off cbuf.
* cmo is a port of its own so that the inner loop can be broken there on the extracted core.
XCm1 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm2 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm3 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm4 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm5 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm6 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm7 cbuf cmo cap_cmim w=64.5u l=64.5u
XCm8 cbuf cmo cap_cmim w=64.5u l=64.5u

* V1 DAMPING
* Makes v1 resistive above 6 MHz, so the inner loop (v1, out, Cm, cbuf) crosses over with one
* integrator instead of two; a grounded capacitor alone leaves that loop unstable at 50 pF.
XR1 v1 v1r vss rppd w=1u l=19u
XC1 v1r vss cap_cmim w=57.7u l=57.7u

.ends kutvane_core
