overrange: recovery of the first sample after a 10% over-range, both polarities
.include ../spice/sha.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
vpreset preset 0 pwl(0 {vdd} 100.2n {vdd} 100.4n 0)
vhalf half 0 {vdd/2}

* samples 0 to 10, sample 10 held to 1.4 us, then samples 11 to 18 with the last held to the end
vclka clk clkb pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n 11)
vclkb clkb 0 pulse(0 {vdd} 1.4u 0.2n 0.2n 49.8n 100n 8)

* differential input: 0 for samples 1 and 2, -0.44 V for 3 to 7, +0.4 V for 8 to 10,
* +0.44 V for 11 to 15 and -0.4 V for 16 to 18, each change in the hold before
vsp sp 0 pwl(0 0.6 275n 0.6 276n 0.38 775n 0.38 776n 0.8 1375n 0.8 1376n 0.82 1875n 0.82 1876n 0.4)
vsn sn 0 pwl(0 0.6 275n 0.6 276n 0.82 775n 0.82 776n 0.4 1375n 0.4 1376n 0.38 1875n 0.38 1876n 0.8)
rsp sp inp 100
rsn sn inn 100

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

.tran 0.1n 2.5u 0 1n
.control
save v(outp) v(outn) v(ph2a) v(half)
run
let vod = v(outp) - v(outn)

* last over-range samples and the first samples after them, at the ph2a fall
meas tran t7 when v(ph2a)=v(half) fall=1 td=0.79u
meas tran t8 when v(ph2a)=v(half) fall=1 td=0.89u
meas tran t15 when v(ph2a)=v(half) fall=1 td=1.89u
meas tran t16 when v(ph2a)=v(half) fall=1 td=1.99u
meas tran d7 find vod at=t7
meas tran d8 find vod at=t8
meas tran d15 find vod at=t15
meas tran d16 find vod at=t16

* samples 10 and 18 hold the same inputs as 8 and 16, read 300 ns into their stretched holds
* and before the input moves again
meas tran final10 avg vod from=1.35u to=1.37u
meas tran final18 avg vod from=2.45u to=2.47u

let recover_neg_uv = 1e6 * abs(d8 - final10)
let recover_pos_uv = 1e6 * abs(d16 - final18)
compose errors values recover_neg_uv recover_pos_uv
let recover_uv = vecmax(errors)
let over_pos_mv = 1e3 * d15
let over_neg_mv = 1e3 * d7
echo "recover_uv = $&recover_uv"
echo "recover_pos_uv = $&recover_pos_uv"
echo "recover_neg_uv = $&recover_neg_uv"
echo "over_pos_mv = $&over_pos_mv"
echo "over_neg_mv = $&over_neg_mv"
.endc
.end
