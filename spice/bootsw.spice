.subckt bootsw vdd vss in out clk clkb

* main switch
xsw in gate out vss sg13_lv_nmos w=100u l=0.13u ng=20

* boot capacitor
xcboot top bottom cap_cmim w=36u l=36u

* precharge while off
xcharge vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=2
xdischarge bottom late vss vss sg13_lv_nmos w=1u l=0.13u

* delayed discharge and output lift
* late rises about 0.5 ns after clk falls and drops at once when clk rises. The bottom plate is
* grounded only after the gate has left the input, because xtrack conducts while the gate is high
* and would short the input to ground. xlift gives back to a floating output the charge that the
* falling gate couples into it, which would otherwise pull the next stage's far plate below ground.
xlatep late clk vdd vdd sg13_lv_pmos w=1u l=0.5u
xlaten late clk vss vss sg13_lv_nmos w=1u l=0.13u
xlift out late cap_cmim w=7u l=7u

* bottom plate follows the input
xtrack in gate bottom vss sg13_lv_nmos w=10u l=0.13u ng=4
xbypass in clk bottom vss sg13_lv_nmos w=4u l=0.13u ng=2

* top plate onto the gate
xtop gate pgate top top sg13_lv_pmos w=12u l=0.13u ng=4
xpgate_up pgate gate top top sg13_lv_pmos w=2u l=0.13u

* pgate to the bottom plate while on
* The transmission gate passes the whole input range, so pgate settles within the phase. The pmos
* has an n-well of its own on pmid, which the kick lifts above vdd at turn-off. In the top-plate well
* (vin + vdd) its body bias of about 1 V left neither half conducting in mid-range at ss_cold: 94 kohm
* at 0.575 V, and pgate lagged the input by up to 83 mV (bootsw bench, pgate_lag_mv).
xpgate_track pgate top pmid vss sg13_lv_nmos w=4u l=0.13u ng=2
xpgate_down pmid clk bottom vss sg13_lv_nmos w=4u l=0.13u ng=2
xpgate_downp pmid clkb bottom pmid sg13_lv_pmos w=4u l=0.13u ng=2

* pgate kick
* clkb lifts pgate to the level of the top plate, which turns xtop off before the gate is pulled
* down. A pull-up to vdd would leave xtop on, and the boot capacitor would discharge through the
* input while the gate falls.
xkick pgate clkb cap_cmim w=10u l=10u

* gate pull-down, protected
xprotect gate vdd mid vss sg13_lv_nmos w=2u l=0.13u
xoff mid clkb vss vss sg13_lv_nmos w=1u l=0.13u

.ends bootsw
