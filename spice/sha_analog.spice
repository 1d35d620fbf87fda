.include bootsw.spice

* The ota's inputs (gp, gn), outputs (otap, otan) and cm input (vcmo) are ports apart from the nets
* that they face (xp, xn, outp, outn, vcmc), so that static benches can break the loops there. The top
* level ties each pair.
.subckt sha_analog vdd vss inp inn outp outn vcm pd preset ph1 ph1b ph1a ph1ab ph2 ph2b xp xn gp gn otap otan vcmc vcmo vsum vbref
xbias vdd vss pd vbp vbpc vbnc vbref vsum bias
xcore vdd vss inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b sha_core
xota vdd vss gn gp otap otan vbp vbpc vbnc vcmo ota
xcmfb vdd vss outp outn vcmc vcm vbref ph1 ph1b ph2 ph2b preset pd cmfb

* wire loads of the top-level routes, about 100 um at 0.1 fF/um; the core's own wiring is extracted
* the summing nodes run 50 um from the core to the ota
xwxp xp vss cparasitic c=5f
xwxn xn vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwcm vcmc vss cparasitic c=15f
xwp1 ph1 vss cparasitic c=10f
xwp1b ph1b vss cparasitic c=10f
xwp1a ph1a vss cparasitic c=10f
xwp1ab ph1ab vss cparasitic c=10f
xwp2 ph2 vss cparasitic c=10f
xwp2b ph2b vss cparasitic c=10f
xwsum vsum vss cparasitic c=10f
xwbp vbp vss cparasitic c=10f
xwbpc vbpc vss cparasitic c=10f
xwbnc vbnc vss cparasitic c=10f
xwref vbref vss cparasitic c=10f
.ends
