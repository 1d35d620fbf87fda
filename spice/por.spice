.subckt por vdd vss por

* delay
* Eight 10 um pmos in series charge 2 pF from vdd once vdd passes the pmos threshold, and hold
* ramp low while vdd rises. The release comes 6 to 40 us after vdd reaches 1.08 V over corners.
* Their gates follow buf, so the stack turns off at the release. With the gates at vss, ngspice
* stopped with 'timestep too small' while the latch pulled ramp back through the stack.
xd1 d1 buf vdd vdd sg13_lv_pmos w=0.15u l=10u
xd2 d2 buf d1 vdd sg13_lv_pmos w=0.15u l=10u
xd3 d3 buf d2 vdd sg13_lv_pmos w=0.15u l=10u
xd4 d4 buf d3 vdd sg13_lv_pmos w=0.15u l=10u
xd5 d5 buf d4 vdd sg13_lv_pmos w=0.15u l=10u
xd6 d6 buf d5 vdd sg13_lv_pmos w=0.15u l=10u
xd7 d7 buf d6 vdd sg13_lv_pmos w=0.15u l=10u
xd8 ramp buf d7 vdd sg13_lv_pmos w=0.15u l=10u
xcd ramp vss cap_cmim w=36.5u l=36.5u

* schmitt trigger
* l=0.5 keeps the leakage low at ff, 85 C
xsp1 sp ramp vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xsp2 sch ramp sp vdd sg13_lv_pmos w=0.5u l=0.5u
xspf vss sch sp vdd sg13_lv_pmos w=0.5u l=0.5u
xsn1 sn ramp vss vss sg13_lv_nmos w=0.3u l=0.5u
xsn2 sch ramp sn vss sg13_lv_nmos w=0.3u l=0.5u
xsnf vdd sch sn vss sg13_lv_nmos w=0.3u l=0.5u
* 97 fF from sch to vdd. Without it sch carried only the few fF of the gates on it, so past the
* trip point the trigger flipped in 2 ns or less, within one simulator step of the slowly rising
* ramp: at most releases Newton's iterations swung sch and sn by 0.1 V for 100 iterations, and now
* and then diverged and stopped ngspice (ss, -40 C, 1.08 V, bcs; doc/failures.rst). With it sch
* falls in 13 to 54 ns, over steps that converge in at most 11 iterations, and the releases come
* 0.1 to 0.7 us later. It goes to vdd, not vss, so that sch follows vdd on a fast ramp and por stays
* high.
xcs sch vdd cap_cmim w=8u l=8u

* latch
* once released, ramp is tied to vdd, so supply noise cannot bring por back; ramp follows vdd down
* through this device when the supply is removed
xlatch ramp sch vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffer
xb1p buf sch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb1n buf sch vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2p por buf vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n por buf vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends por
