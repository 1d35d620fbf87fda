* ota in the form of an extraction: renumbered fingers, dummies and wiring capacitors
.subckt ota vdd vss inp inn outp outn vbp vbpc vbnc vcmc
X0 tail vbp vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X1 fa inp tail tail sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.25u pre_layout=0
X2 tail inn fb tail sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.25u pre_layout=0
X3 fa vcmc vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X4 outn gna fa vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X5 outp gpb pb vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X6 pa vbp vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u
+ pre_layout=0
X7 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X8 tail tail tail tail sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.25u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=1u pre_layout=0
X10 gna fa bnta vdd sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.25u pre_layout=0
X11 bnka gna vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=1u pre_layout=0
X12 vdd bnka gna vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=0.5u pre_layout=0
C0 outp vss 12.5f
C1 inp tail 3.1f
.ends
