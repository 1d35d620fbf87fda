bootsw: on-resistance, turn-off charge and device voltages of the bootstrapped switch
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n)
vclkb clkb 0 pulse({vdd} 0 100n 0.2n 0.2n 49.8n 100n)

* input steps 0.4 to 0.8 V, each held for two clock periods
vsrc src 0 pwl(0 0.4 275n 0.4 276n 0.5 475n 0.5 476n 0.6 675n 0.6 676n 0.7 875n 0.7 876n 0.8)
rsrc src feed 100
vqin feed in 0

* 1 mA through the switch in mid-track of every second period, fed at the input and drawn at the output,
* so the source resistor carries none of it
ifeed 0 in pulse(0 1m 215n 1n 1n 24n 200n)
isink out 0 pulse(0 1m 215n 1n 1n 24n 200n)

xswitch vdd 0 in out clk clkb bootsw
vqout out load 0
xload load 0 cap_cmim w=36.46u l=36.46u

.tran 0.05n 1100n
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

* largest terminal voltages of every device over the whole run, gate to either side
let gs_sw = vecmax(abs(v(xswitch.gate) - v(out)))
let gd_sw = vecmax(abs(v(xswitch.gate) - v(in)))
let ds_sw = vecmax(abs(v(in) - v(out)))
echo "device xsw vgs $&gs_sw vgd $&gd_sw vds $&ds_sw"
let gs_charge = vecmax(abs(v(xswitch.gate) - v(xswitch.top)))
let gd_charge = vecmax(abs(v(xswitch.gate) - v(vdd)))
let ds_charge = vecmax(abs(v(vdd) - v(xswitch.top)))
echo "device xcharge vgs $&gs_charge vgd $&gd_charge vds $&ds_charge"
let gs_discharge = vecmax(abs(v(xswitch.late) - 0))
let gd_discharge = vecmax(abs(v(xswitch.late) - v(xswitch.bottom)))
let ds_discharge = vecmax(abs(v(xswitch.bottom) - 0))
echo "device xdischarge vgs $&gs_discharge vgd $&gd_discharge vds $&ds_discharge"
let gs_latep = vecmax(abs(v(clk) - v(vdd)))
let gd_latep = vecmax(abs(v(clk) - v(xswitch.late)))
let ds_latep = vecmax(abs(v(xswitch.late) - v(vdd)))
echo "device xlatep vgs $&gs_latep vgd $&gd_latep vds $&ds_latep"
let gs_laten = vecmax(abs(v(clk) - 0))
let gd_laten = vecmax(abs(v(clk) - v(xswitch.late)))
let ds_laten = vecmax(abs(v(xswitch.late) - 0))
echo "device xlaten vgs $&gs_laten vgd $&gd_laten vds $&ds_laten"
let gs_track = vecmax(abs(v(xswitch.gate) - v(xswitch.bottom)))
let gd_track = vecmax(abs(v(xswitch.gate) - v(in)))
let ds_track = vecmax(abs(v(in) - v(xswitch.bottom)))
echo "device xtrack vgs $&gs_track vgd $&gd_track vds $&ds_track"
let gs_bypass = vecmax(abs(v(clk) - v(xswitch.bottom)))
let gd_bypass = vecmax(abs(v(clk) - v(in)))
let ds_bypass = vecmax(abs(v(in) - v(xswitch.bottom)))
echo "device xbypass vgs $&gs_bypass vgd $&gd_bypass vds $&ds_bypass"
let gs_top = vecmax(abs(v(xswitch.pgate) - v(xswitch.top)))
let gd_top = vecmax(abs(v(xswitch.pgate) - v(xswitch.gate)))
let ds_top = vecmax(abs(v(xswitch.gate) - v(xswitch.top)))
echo "device xtop vgs $&gs_top vgd $&gd_top vds $&ds_top"
let gs_pgate_up = vecmax(abs(v(xswitch.gate) - v(xswitch.top)))
let gd_pgate_up = vecmax(abs(v(xswitch.gate) - v(xswitch.pgate)))
let ds_pgate_up = vecmax(abs(v(xswitch.pgate) - v(xswitch.top)))
echo "device xpgate_up vgs $&gs_pgate_up vgd $&gd_pgate_up vds $&ds_pgate_up"
let gs_pgate_track = vecmax(abs(v(xswitch.top) - v(xswitch.pmid)))
let gd_pgate_track = vecmax(abs(v(xswitch.top) - v(xswitch.pgate)))
let ds_pgate_track = vecmax(abs(v(xswitch.pgate) - v(xswitch.pmid)))
echo "device xpgate_track vgs $&gs_pgate_track vgd $&gd_pgate_track vds $&ds_pgate_track"
let gs_pgate_down = vecmax(abs(v(clk) - v(xswitch.bottom)))
let gd_pgate_down = vecmax(abs(v(clk) - v(xswitch.pmid)))
let ds_pgate_down = vecmax(abs(v(xswitch.pmid) - v(xswitch.bottom)))
echo "device xpgate_down vgs $&gs_pgate_down vgd $&gd_pgate_down vds $&ds_pgate_down"
let gs_pgate_downp = vecmax(abs(v(clkb) - v(xswitch.bottom)))
let gd_pgate_downp = vecmax(abs(v(clkb) - v(xswitch.pmid)))
let ds_pgate_downp = vecmax(abs(v(xswitch.pmid) - v(xswitch.bottom)))
echo "device xpgate_downp vgs $&gs_pgate_downp vgd $&gd_pgate_downp vds $&ds_pgate_downp"
let gs_bleed = vecmax(abs(v(vdd) - v(xswitch.bottom)))
let gd_bleed = vecmax(abs(v(vdd) - v(xswitch.pmid)))
let ds_bleed = vecmax(abs(v(xswitch.pmid) - v(xswitch.bottom)))
echo "device xbleed vgs $&gs_bleed vgd $&gd_bleed vds $&ds_bleed"
let gs_protect = vecmax(abs(v(vdd) - v(xswitch.mid)))
let gd_protect = vecmax(abs(v(vdd) - v(xswitch.gate)))
let ds_protect = vecmax(abs(v(xswitch.gate) - v(xswitch.mid)))
echo "device xprotect vgs $&gs_protect vgd $&gd_protect vds $&ds_protect"
let gs_off = vecmax(abs(v(clkb) - 0))
let gd_off = vecmax(abs(v(clkb) - v(xswitch.mid)))
let ds_off = vecmax(abs(v(xswitch.mid) - 0))
echo "device xoff vgs $&gs_off vgd $&gd_off vds $&ds_off"
compose gates values gs_sw gd_sw gs_charge gd_charge gs_discharge gd_discharge gs_latep gd_latep gs_laten gd_laten gs_track gd_track gs_bypass gd_bypass gs_top gd_top gs_pgate_up gd_pgate_up gs_pgate_track gd_pgate_track gs_pgate_down gd_pgate_down gs_pgate_downp gd_pgate_downp gs_bleed gd_bleed gs_protect gd_protect gs_off gd_off
compose channels values ds_sw ds_charge ds_discharge ds_latep ds_laten ds_track ds_bypass ds_top ds_pgate_up ds_pgate_track ds_pgate_down ds_pgate_downp ds_bleed ds_protect ds_off
let vgs_max_v = vecmax(gates)
let vds_max_v = vecmax(channels)

echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "q_in_fc = $&q_in_fc"
echo "q_out_fc = $&q_out_fc"
echo "kick_mv = $&kick_mv"
echo "vgs_max_v = $&vgs_max_v"
echo "vds_max_v = $&vds_max_v"
.endc
.end
