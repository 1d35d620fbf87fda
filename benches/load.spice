.subckt nextstage vdd vss outp outn ph2 ph2b ph2a ap an bp bn
xswp vdd vss outp ap ph2 ph2b bootsw
xswn vdd vss outn an ph2 ph2b bootsw
xcp ap bp cap_cmim w=36.46u l=36.46u
xcn an bn cap_cmim w=36.46u l=36.46u

* the next stage's own summing-node reference, as this IP's vsum
vref ref vss 0.3
xbotp bp ph2a ref vss sg13_lv_nmos w=20u l=0.13u
xbotn bn ph2a ref vss sg13_lv_nmos w=20u l=0.13u
.ends
