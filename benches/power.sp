power: active after a wake-up, then power-down with the clock running, stopped low and stopped high
.include ../spice/sha.spice
.include ../build/seq.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}

* the clock runs to the pulse at 3.6 us, stays low to 4.4 us, high to 5.2 us, and runs again from 5.3 us
vclkrun clk clkstop pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n 37)
vclkstop clkstop clkrestart pwl(0 0 4.4u 0 4.4002u {vdd} 5.2u {vdd} 5.2002u 0)
vclkrestart clkrestart 0 pulse(0 {vdd} 5.3u 0.2n 0.2n 49.8n 100n)

* released just after a rising clock edge, and again 1 ns before one, so that both synchroniser paths wake
vpd pd 0 pwl(0 {vdd} 100.2n {vdd} 100.4n 0 1800.2n 0 1800.4n {vdd} 5598.8n {vdd} 5599n 0)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

* seq's power-on reset input is low, as long after power-up: where the operating point fails, ngspice's
* transient fallback ramps the supply, and the por cell would then hold seq cleared through the whole record
vporin porin 0 0
xseq clk pd porin preset ready vdd 0 seq
xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

* steps of up to 1 ns between the clock edges; the local error control sets them near the edges
* The record keeps the simulator's own time points, so that the post script integrates the supply
* current over the edges as meas would.
.tran 0.1n 6.5u 0 1n
.control
save i(vdd) i(vref) v(vdd) v(ready) v(pd) v(clk)
run
set wr_singlescale
let supply = -i(vdd)
let reference = -i(vref)
wrdata power.txt supply reference v(vdd) v(ready) v(pd) v(clk)
.endc
.end
