core: the drawn core alone, 59/128 of the clock at full scale, 140 samples

* supply and references
vdd vdd 0 {vdd}
vsum vsum 0 0.3
vcm vcm 0 {vcm}

* phases, 100 ns period with 200 ps edges
* ph1a falls 1.2 ns before ph1, and ph2 rises 1 ns after ph1 has fallen
vph1 ph1 0 pulse(0 {vdd} 1n 0.2n 0.2n 48.8n 100n)
vph1b ph1b 0 pulse({vdd} 0 1n 0.2n 0.2n 48.8n 100n)
vph1a ph1a 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.6n 100n)
vph1ab ph1ab 0 pulse({vdd} 0 1n 0.2n 0.2n 47.6n 100n)
vph2 ph2 0 pulse(0 {vdd} 51.2n 0.2n 0.2n 48.4n 100n)
vph2b ph2b 0 pulse({vdd} 0 51.2n 0.2n 0.2n 48.4n 100n)

* 4.609375 MHz, exactly 59 cycles in 128 samples
vsp sp 0 sin(0.6 0.2 4.609375meg)
vsn sn 0 sin(0.6 -0.2 4.609375meg)
rsp sp inp 100
rsn sn inn 100

xcore vdd 0 inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b sha_core

* the ota in hold: outputs held at the common mode, input capacitance on the summing nodes
rop outp vcm 2k
ron outn vcm 2k
cxp xp 0 0.5p
cxn xn 0 0.5p

.tran 0.5n 14.05u
.control
save v(xp) v(xn)
run

* the flipped charge, read on the summing nodes
let held = v(xp) - v(xn)
linearize held
wrdata held.txt held
rusage time
.endc
.end
