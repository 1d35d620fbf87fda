.subckt bootsw vdd vss in out clk clkb

* main switch
xsw in gate out vss sg13_lv_nmos w=100u l=0.13u ng=20

* boot capacitor
xcboot top bottom cap_cmim w=36u l=36u

* precharge while off
xcharge vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=2
xdischarge bottom clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bottom plate follows the input
xtrack in gate bottom vss sg13_lv_nmos w=10u l=0.13u ng=4

* holds the bottom plate while the gate charges, or its junctions
* forward-bias as the top plate dumps charge onto the gate
xbypass in clk bottom vss sg13_lv_nmos w=4u l=0.13u ng=2

* top plate onto the gate
xtop gate pgate top top sg13_lv_pmos w=12u l=0.13u ng=4
xpgate_up pgate clk vdd top sg13_lv_pmos w=2u l=0.13u
xpgate_down pgate clk bottom vss sg13_lv_nmos w=2u l=0.13u

* gate pull-down, protected
* kept weak on purpose: a slow gate fall sends the channel charge to the
* driven side and keeps the floating bottom plate from dipping below ground
xprotect gate vdd mid vss sg13_lv_nmos w=1.5u l=0.13u
xoff mid clkb vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends bootsw
