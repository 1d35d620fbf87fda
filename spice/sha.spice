.include sha_analog.spice

.subckt sha vdd vss inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por
xclk vdd vss clk pd ph1 ph1b ph1a ph1ab ph2 ph2b ph2a ph2ab clkgen
xana vdd vss inp inn outp outn vcm pd preset ph1 ph1b ph1a ph1ab ph2 ph2b xp xn xp xn outp outn vcmc vcmc vsum vbref sha_analog
xwp2a ph2a vss cparasitic c=10f
xpor vdd vss por por
xwpor por vss cparasitic c=10f
.ends
