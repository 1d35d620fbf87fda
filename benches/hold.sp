hold: full-scale levels, settling against a stretched hold, output common mode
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
vhalf half 0 {vdd/2}

* 14 clock periods, then the last hold is stretched to 1 us
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n 14)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

* steps of up to 1 ns between the clock edges; the local error control sets them near the edges
.tran 0.1n 2.36u 0 1n
.control
save v(outp) v(outn) v(ph2a) v(half) v(vcm)
save v(xsha.xana.xota.gna) v(xsha.xana.xota.gnb) v(xsha.xana.xota.gpa) v(xsha.xana.xota.gpb)
run
let vod = v(outp) - v(outn)

* samples 10 to 12 end at the ph2a fall after 1.1, 1.2 and 1.3 us
meas tran tm10 when v(ph2a)=v(half) fall=1 td=1.09u
meas tran tp11 when v(ph2a)=v(half) fall=1 td=1.19u
meas tran tm12 when v(ph2a)=v(half) fall=1 td=1.29u
meas tran dm10 find vod at=tm10
meas tran dp11 find vod at=tp11
meas tran dm12 find vod at=tm12
meas tran cm10 find v(outp) at=tm10
meas tran cn10 find v(outn) at=tm10
meas tran cm11 find v(outp) at=tp11
meas tran cn11 find v(outn) at=tp11
meas tran cm12 find v(outp) at=tm12
meas tran cn12 find v(outn) at=tm12

* sample 13 is held from 1.35 us to the end, and its drift from 250 ns to 1 us tells leakage from settling
meas tran dfinal avg vod from=2.33u to=2.35u
meas tran dearly avg vod from=1.59u to=1.61u

* halfway through the hold of sample 11, where a slow booster recovery or a doublet would still show
let tmid = tp11 - 23n
meas tran dmid find vod at=tmid

* each booster output's largest excursion from its value in the stretched hold, over samples 10 to 12
foreach node gna gnb gpa gpb
  meas tran top max v(xsha.xana.xota.{$node}) from=1.0u to=1.35u
  meas tran bottom min v(xsha.xana.xota.{$node}) from=1.0u to=1.35u
  meas tran rest avg v(xsha.xana.xota.{$node}) from=2.33u to=2.35u
  let swing_{$node} = 1e3 * max(top - rest, rest - bottom)
end

let gain = (dp11 - dm12) / 0.8
let settle_uv = 1e6 * abs(dp11 - dfinal)
let drift_uv = 1e6 * abs(dfinal - dearly)
let offset_mv = 1e3 * (dp11 + dm12) / 2 / gain
meas tran vcmv find v(vcm) at=1u
compose heldp values cm10 cm11 cm12
compose heldn values cn10 cn11 cn12
let cm_mv = 1e3 * vecmax(abs((heldp + heldn) / 2 - vcmv))
let mid_uv = 1e6 * abs(dmid - dfinal)
let boost_n_mv = max(swing_gna, swing_gnb)
let boost_p_mv = max(swing_gpa, swing_gpb)
echo "gain = $&gain"
echo "mid_uv = $&mid_uv"
echo "boost_n_mv = $&boost_n_mv"
echo "boost_p_mv = $&boost_p_mv"
echo "settle_uv = $&settle_uv"
echo "drift_uv = $&drift_uv"
echo "cm_mv = $&cm_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
