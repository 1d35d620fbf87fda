* a reduced bootstrapped switch for the tests of benches/bootsw.py
.subckt bootsw vdd vss in out clk clkb
xsw in gate out vss sg13_lv_nmos w=10u l=0.13u ng=2
xcboot top bottom cap_cmim w=36u l=36u
* the pmos onto the gate, with a continuation line
xtop gate pgate top top sg13_lv_pmos
+ w=12u l=0.13u ng=4
xdown pgate clk in vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends bootsw
