bootsw: on-resistance, turn-off charge and device voltages of the bootstrapped switch
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n)
vclkb clkb 0 pulse({vdd} 0 100n 0.2n 0.2n 49.8n 100n)

* input steps 0.4 to 0.8 V, each held for two clock periods, then back to 0.6 V in the off phase at
* 1080 ns and the full-scale tone of the sfdr bench (0.4 to 0.8 V, 4.609375 MHz) from 1100 ns, whose ten
* on phases cover both slopes over the whole range
vsrc step 0 pwl(0 0.4 275n 0.4 276n 0.5 475n 0.5 476n 0.6 675n 0.6 676n 0.7 875n 0.7 876n 0.8 1080n 0.8 1081n 0.6)
vtone src step sin(0 0.2 4.609375e6 1100n)
rsrc src feed 100
vqin feed in 0

* 1 mA through the switch in mid-track of every second period, fed at the input and drawn at the output,
* so the source resistor carries none of it
ifeed 0 in pulse(0 1m 215n 1n 1n 24n 200n)
isink out 0 pulse(0 1m 215n 1n 1n 24n 200n)

* every port of the switch on a node of its own name, for the post script
vvss vss 0 0
xswitch vdd vss in out clk clkb bootsw
vqout out load 0
xload load 0 cap_cmim w=36.46u l=36.46u

.tran 0.05n 2100n
.control
run
let across = v(in) - v(out)
let disturbance = v(in) - v(src)

* second period of each level: on at 200 ns + 200 ns x level, off 50 ns later
let ron_max_ohm = 0
let ron_min_ohm = 1e9
let q_in_fc = 0
let q_out_fc = 0
let kick_mv = 0
foreach start 200e-9 400e-9 600e-9 800e-9 1000e-9
  let from = $start + 32e-9
  let to = $start + 38e-9
  meas tran drop avg across from=$&from to=$&to
  meas tran level avg v(in) from=$&from to=$&to
  let ron = drop / 1e-3
  echo "level $&level ron $&ron ohm"
  if ron > ron_max_ohm
    let ron_max_ohm = ron
  end
  if ron < ron_min_ohm
    let ron_min_ohm = ron
  end

  let from = $start + 48e-9
  let to = $start + 60e-9
  meas tran qin integ i(vqin) from=$&from to=$&to
  meas tran qout integ i(vqout) from=$&from to=$&to
  let qin = -1e15 * qin
  let qout = 1e15 * qout
  echo "level $&level q_in $&qin fc q_out $&qout fc"
  if abs(qin) > abs(q_in_fc)
    let q_in_fc = qin
  end
  if abs(qout) > abs(q_out_fc)
    let q_out_fc = qout
  end

  let from = $start - 5e-9
  let to = $start + 20e-9
  meas tran onhi max disturbance from=$&from to=$&to
  meas tran onlo min disturbance from=$&from to=$&to
  let from = $start + 45e-9
  let to = $start + 70e-9
  meas tran offhi max disturbance from=$&from to=$&to
  meas tran offlo min disturbance from=$&from to=$&to
  echo "level $&level kick at turn-on $&onlo to $&onhi V, at turn-off $&offlo to $&offhi V"
  compose kicks values onhi onlo offhi offlo
  let kick = 1e3 * vecmax(abs(kicks))
  if kick > kick_mv
    let kick_mv = kick
  end
  unlet drop level qin qout onhi onlo offhi offlo kicks
end

* every node voltage, for benches/bootsw.py: the stress of each device listed in spice/bootsw.spice and
* the lag of pgate behind the input
set wr_singlescale
set wr_vecnames
wrdata bootsw.txt allv

echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "q_in_fc = $&q_in_fc"
echo "q_out_fc = $&q_out_fc"
echo "kick_mv = $&kick_mv"
.endc
.end
