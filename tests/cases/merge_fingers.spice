* fingers in the form of a magic extraction
.subckt pair vdd vss inp inn fa fb tail
X0 fa inp tail tail sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.25u pre_layout=0
X1 tail inp fa tail sg13_lv_pmos ad=3p pd=30u as=4p ps=40u w=10u l=0.25u pre_layout=0
X2 fb inn tail tail sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.25u pre_layout=0
X3 fa inp tail tail sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=5u l=0.25u pre_layout=0
X4 fa inp tail tail sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.5u pre_layout=0
C0 fa vss 12f
X5 vss vss cap_cmim l=10u w=10u
X6 fa inp tail tail sg13_lv_pmos ad=500f pd=10u as=2p
+ ps=20u w=10u l=0.25u pre_layout=0
C1 fa fb 1.5f
.ends
