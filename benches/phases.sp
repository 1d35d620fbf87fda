phases: lead of the advanced phase at both ends of the input range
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

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

.tran 0.05n 800n
.control
save v(vdd) v(inp) v(inn) v(xsha.xp) v(xsha.xn) v(xsha.xana.xcore.sbpg) v(xsha.xana.xcore.xinp_gate) v(xsha.xana.xcore.xinn_gate)
run
meas tran supply find v(vdd) at=10n
let off = 0.1 * supply
let vgsp = v(xsha.xana.xcore.xinp_gate) - v(inp)
let vgsn = v(xsha.xana.xcore.xinn_gate) - v(inn)

* the summing-node switch gate, read inside the core so that a miswired phase shows
let sbpp = v(xsha.xana.xcore.sbpg)
let sbpn = v(xsha.xana.xcore.sbpg)

* samples 4 to 7, two at each end of the input range
let advance_ns = 1e3
foreach edge 450e-9 550e-9 650e-9 750e-9
  let start = $edge - 5e-9
  foreach side p n
    meas tran sbpoff when sbp{$side}=$&off fall=1 td=$&start
    meas tran onvalue find vgs{$side} at=$&start
    let level = 0.9 * onvalue
    meas tran opening when vgs{$side}=$&level fall=1 td=$&start
    let lead = 1e9 * (opening - sbpoff)
    echo "edge $edge side $side lead $&lead ns"
    if lead < advance_ns
      let advance_ns = lead
    end
    unlet sbpoff onvalue opening
  end
end

* summing nodes after the flip
meas tran xpmin min v(xsha.xp) from=450n to=800n
meas tran xnmin min v(xsha.xn) from=450n to=800n
let sum_min_mv = 1e3 * xpmin
if xnmin < xpmin
  let sum_min_mv = 1e3 * xnmin
end
echo "advance_ns = $&advance_ns"
echo "sum_min_mv = $&sum_min_mv"
.endc
.end
