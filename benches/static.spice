* the sha top level with its clock lines static, and the ota inputs and the cmfb output brought out
* so that a bench can break the loops there
.subckt sha_static vdd vss inp inn outp outn vcm pd ready ph1 ph1b ph1a ph1ab ph2 ph2b xp xn gp gn vcmc vcmo vsum vbref
xbias vdd vss pd vbp vbpc vbnc vbref vsum bias
xcore vdd vss inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b sha_core
xota vdd vss gn gp outp outn vbp vbpc vbnc vcmo ota
xcmfb vdd vss outp outn vcmc vcm vbref ph1 ph1b ph2 ph2b ready cmfb

* wire loads as in the top level
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwcm vcmc vss cparasitic c=15f
xwsum vsum vss cparasitic c=20f
xwbp vbp vss cparasitic c=10f
xwbpc vbpc vss cparasitic c=10f
xwbnc vbnc vss cparasitic c=10f
xwref vbref vss cparasitic c=10f
.ends

* next-stage capacitors behind noiseless resistors of the switches' on-resistance
.subckt nextstage_quiet vss outp outn ap an bp bn
rswp outp ap 40 noisy=0
rswn outn an 40 noisy=0
xcp ap bp cap_cmim w=36.46u l=36.46u
xcn an bn cap_cmim w=36.46u l=36.46u
rbotp bp vss 40 noisy=0
rbotn bn vss 40 noisy=0
.ends
