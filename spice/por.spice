.subckt por vdd vss por

* delay
* Eight 10 um pmos in series charge 2 pF from vdd once vdd passes the pmos threshold, and hold
* ramp low while vdd rises. The release comes 6 to 39 us after vdd reaches 1.08 V over corners.
xd1 d1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xd2 d2 vss d1 vdd sg13_lv_pmos w=0.15u l=10u
xd3 d3 vss d2 vdd sg13_lv_pmos w=0.15u l=10u
xd4 d4 vss d3 vdd sg13_lv_pmos w=0.15u l=10u
xd5 d5 vss d4 vdd sg13_lv_pmos w=0.15u l=10u
xd6 d6 vss d5 vdd sg13_lv_pmos w=0.15u l=10u
xd7 d7 vss d6 vdd sg13_lv_pmos w=0.15u l=10u
xd8 ramp vss d7 vdd sg13_lv_pmos w=0.15u l=10u
xcd ramp vss cap_cmim w=36.5u l=36.5u

* schmitt trigger
* l=0.5 keeps the leakage low at ff, 85 C
xsp1 sp ramp vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsp2 sch ramp sp vdd sg13_lv_pmos w=0.5u l=0.5u
xspf vss sch sp vdd sg13_lv_pmos w=0.5u l=0.5u
xsn1 sn ramp vss vss sg13_lv_nmos w=0.3u l=0.5u
xsn2 sch ramp sn vss sg13_lv_nmos w=0.3u l=0.5u
xsnf vdd sch sn vss sg13_lv_nmos w=0.3u l=0.5u

* latch
* once released, ramp is tied to vdd, so no current flows in the stack and supply noise cannot
* bring por back; ramp follows vdd down through this device when the supply is removed
xlatch ramp sch vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffer
xb1p buf sch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb1n buf sch vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2p por buf vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n por buf vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends por
