por: power-on reset over the fastest and slowest served supply ramps

* each ramp feeds its own cell through an ammeter
vfast fast 0 pwl(0 0 100n 0 101n {vdd})
vslow slow 0 pwl(0 0 50u {vdd})
vcellfast fast cellfast 0
vcellslow slow cellslow 0
xporfast cellfast 0 porfast por
xporslow cellslow 0 porslow por

* the load of seq, its clear gate, and the route to it
* The gate that por drives stands in for the gate netlist of seq, which gives the same figures at tt
* with its clock low but takes 90 s instead of 5 s.
vpd pd 0 0
xclearfast clearfast pd porfast fast 0 sg13g2_nor2_1
xclearslow clearslow pd porslow slow 0 sg13g2_nor2_1
xwirefast porfast 0 cparasitic c=10f
xwireslow porslow 0 cparasitic c=10f

.control
save v(fast) v(slow) v(porfast) v(porslow) i(vcellfast) i(vcellslow)
tran 10n 100u
let failed = 0
foreach ramp fast slow
  meas tran low when v({$ramp})=0.6 rise=1
  * 1 mV below the range, because the ramp ends at 1.08 V at ss_cold
  meas tran inside when v({$ramp})=1.079 rise=1
  * the output follows the 1 ns ramp a few ns late
  let lowlate = low + 10n
  let insidelate = inside + 10n
  meas tran porlow find v(por{$ramp}) at=$&lowlate
  meas tran porinside find v(por{$ramp}) at=$&insidelate
  meas tran release when v(por{$ramp})=0.5 fall=1
  let late = release + 20n
  meas tran after max v(por{$ramp}) from=$&late to=100u
  meas tran idle avg i(vcell{$ramp}) from=95u to=100u
  let held = (release - inside) * 1e6
  let drawn = idle * 1e9
  echo "$ramp ramp: por $&porlow V at 0.6 V, $&porinside V at 1.08 V, held $&held us, after $&after V"
  if porlow < 0.45 or porinside < 1.0
    echo "error: por is not high during the $ramp ramp"
    let failed = failed + 1
  end
  if after > 0.1
    echo "error: por rises again after its release on the $ramp ramp"
    let failed = failed + 1
  end
  let hold_{$ramp} = held
  let idle_{$ramp} = drawn
end
if failed > 0
  quit 1
end
let hold_min_us = min(hold_fast, hold_slow)
let hold_max_us = max(hold_fast, hold_slow)
let idle_na = max(idle_fast, idle_slow)
echo "hold_min_us = $&hold_min_us"
echo "hold_max_us = $&hold_max_us"
echo "idle_na = $&idle_na"
.endc
.end
