.include bootsw.spice

.subckt sha vdd vss inp inn outp outn clk vcm pd ready ph2 ph2b ph2a
xclk vdd vss clk pd ph1 ph1b ph1a ph1ab ph2 ph2b ph2a ph2ab clkgen
xbias vdd vss pd vbp vbpc vbnc vbref vsum bias
xcore vdd vss inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b sha_core
xota vdd vss xn xp outp outn vbp vbpc vbnc vcmc ota
xcmfb vdd vss outp outn vcmc vcm vbref ph1 ph1b ph2 ph2b ready cmfb

* wire loads, estimated from a 150 um by 120 um floorplan at 0.1 fF/um
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwcm vcmc vss cparasitic c=15f
xwp1 ph1 vss cparasitic c=30f
xwp1b ph1b vss cparasitic c=30f
xwp1a ph1a vss cparasitic c=15f
xwp1ab ph1ab vss cparasitic c=15f
xwp2 ph2 vss cparasitic c=30f
xwp2b ph2b vss cparasitic c=30f
xwp2a ph2a vss cparasitic c=10f
xwsum vsum vss cparasitic c=20f
xwbp vbp vss cparasitic c=10f
xwbpc vbpc vss cparasitic c=10f
xwbnc vbnc vss cparasitic c=10f
xwref vbref vss cparasitic c=10f
.ends
