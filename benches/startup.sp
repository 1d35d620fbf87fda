bias start-up after a slow supply ramp and after a power-down pulse

vdd vdd 0 pwl(0 0 20u {vdd})
vpd pd 0 pwl(0 0 25u 0 25.1u {vdd} 27u {vdd} 27.1u 0)

xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias

* mirror copy of the 20 uA reference
xcopy copy vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
vcopy copy 0 0.6

.control
tran 10n 32u
let iref = abs(i(vcopy))
meas tran iramp find iref at=24.9u
meas tran irelease find iref at=31.9u
if iramp < 10u
  echo error: no start-up after the supply ramp, $&iramp A
  quit 1
end
if irelease < 10u
  echo error: no start-up after the power-down release, $&irelease A
  quit 1
end
let start_ratio = iramp / irelease
echo start_ratio = $&start_ratio

* the injection's gate below its source once the core runs: above zero, the start-up is off
meas tran supon find v(xbias.sup) at=31.9u
meas tran vbnon find v(xbias.vbn) at=31.9u
let injection_off_mv = (vbnon - supon) * 1000
echo injection_off_mv = $&injection_off_mv
.endc
.end
