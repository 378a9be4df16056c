* stage 3 with its second pair, hierarchical, and the same devices as extraction names them
.subckt kutvane_stage3 vdd vss v1 out high_drive
XM13 out m12 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8
XM13X out m12 up_rail vdd sg13_lv_pmos w=48u l=0.5u ng=16
XM14X out v1 down_rail vss sg13_lv_nmos w=13.44u l=1u ng=32
XMSU up_rail drive_b vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
XMSD down_rail high_drive vss vss sg13_lv_nmos w=40u l=0.13u ng=8
XMIP drive_b high_drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends kutvane_stage3
.subckt kutvane_core vdd vss out high_drive
xstage3 vdd vss v1 out high_drive kutvane_stage3
.ends kutvane_core
.subckt kutvane_extracted vdd vss out high_drive
X0 out xstage3_m12 vdd vdd sg13_lv_pmos w=3u l=0.5u
X1 xstage3_up_rail xstage3_m12 out vdd sg13_lv_pmos w=3u l=0.5u
X2 out v1 xstage3_down_rail vss sg13_lv_nmos w=0.42u l=1u
X3 vdd xstage3_drive_b xstage3_up_rail vdd sg13_lv_pmos w=5u l=0.13u
X4 xstage3_down_rail high_drive vss vss sg13_lv_nmos w=5u l=0.13u
X5 xstage3_drive_b high_drive vss vss sg13_lv_nmos w=1u l=0.13u
.ends kutvane_extracted
