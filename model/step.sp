step: full-scale steps in hold, each from the reset level
.include ../spice/sha.spice
.include ../benches/load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
vpreset preset 0 0
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

.tran 0.05n 0.45u
.control
save v(outp) v(outn) v(clk) v(ph2) v(ph2a)
run
let vod = v(outp) - v(outn)
let clock = v(clk)
let ph2 = v(ph2)
let ph2a = v(ph2a)
linearize vod clock ph2 ph2a
set wr_singlescale
wrdata step.txt vod clock ph2 ph2a
.endc
.end
