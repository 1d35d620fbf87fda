sfdr: 59/128 of the clock at full scale, 140 samples
.include ../spice/sha.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
* The cmfb is preset for the first period, as seq holds it after power-up, and released just after the
* clock edge at 100 ns. Left low from the start, the operating point (by ngspice's transient fallback
* at ss_cold) could leave the cmfb charged with vcmc at vdd and the outputs railed.
vpreset preset 0 pwl(0 {vdd} 100.2n {vdd} 100.4n 0)
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

* 4.609375 MHz, exactly 59 cycles in 128 samples
vsp sp 0 sin(0.6 0.2 4.609375meg)
vsn sn 0 sin(0.6 -0.2 4.609375meg)
rsp sp inp 100
rsn sn inn 100

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

.tran 0.5n 14.05u
.control
save v(ap) v(an) v(bp) v(bn) v(sp) v(sn)
run

* the next-stage capacitors hold each sample through the following ph1
let held = v(ap) - v(bp) - v(an) + v(bn)
let source = v(sp) - v(sn)
linearize held source
wrdata held.txt held source
rusage time
.endc
.end
