power: active after a wake-up, then power-down with the clock running
.include ../spice/sha.spice
.include ../build/seq.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
* released just after a rising clock edge, and again about 1 ns before one, so that both synchroniser paths wake
vpd pd 0 pwl(0 {vdd} 100.2n {vdd} 100.4n 0 1800.2n 0 1800.4n {vdd} 3598.8n {vdd} 3599n 0)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

xseq clk pd por preset ready vdd 0 seq
xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

* whole input and clock periods, from three periods after ready; power-down from about 1 us after pd rises
* steps of up to 1 ns between the clock edges; the local error control sets them near the edges
.tran 0.1n 4.5u 0 1n
.control
save i(vdd) v(vdd) v(ready)
run
meas tran supply avg v(vdd) from=1.2u to=1.8u
meas tran readyon find v(ready) at=1.2u
meas tran active avg i(vdd) from=1.2u to=1.8u
meas tran parked avg i(vdd) from=2.79u to=3.59u
meas tran rewoken find v(ready) at=4.45u
if readyon < supply / 2
  echo "error: ready is low in the active window"
  quit 1
end
if rewoken < supply / 2
  echo "error: ready did not rise after the second release"
  quit 1
end
let active_mw = -active * supply * 1e3
let pd_ua = -parked * 1e6
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"
.endc
.end
