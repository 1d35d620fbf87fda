ota open-loop gain, gain over the output swing and input-referred noise

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0

xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias

* differential input around vsum
vid ind 0 dc 0 ac 1
einp inp vsum ind 0 0.5
einn inn vsum ind 0 -0.5

xota vdd 0 inp inn outp outn vbp vbpc vbnc vcmc ota
cloadp outp 0 4.5p
cloadn outn 0 4.5p

* The CM loop is closed at DC only: a noiseless B-source compares the output CM with vcm and drives vcmc
* from vbref through 1 Mohm, and 1 F holds vcmc at its steady voltage for .ac and .noise.
bcm cmdrive 0 v=max(0, min(v(vdd), v(vbref) + 1000*((v(outp)+v(outn))/2 - v(vcm))))
rcm cmdrive vcmc 1e6 noisy=0
ccm vcmc 0 1

* temperature in kelvin for kT
btemp tkelvin 0 v=temper+273.15
rtemp tkelvin 0 1e9 noisy=0

.control
op
let cm = (v(outp) + v(outn))/2
let gm1 = @n.xota.xinp.nsg13_lv_pmos[gm]
let tk = v(tkelvin)
let bad = 0
if abs(cm - 0.6) > 0.02
  echo error: output common mode $&cm V
  let bad = 1
end
* saturation at the centre of the swing, vds - vdss
let margin = vector(11)
let index = 0
foreach device xtail xinp xinn xcaspa xcaspb xsrca xsrcb
  let margin[index] = abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
  let index = index + 1
end
foreach device xfolda xfoldb xcasna xcasnb
  let margin[index] = @n.xota.{$device}.nsg13_lv_nmos[vds] - @n.xota.{$device}.nsg13_lv_nmos[vdss]
  let index = index + 1
end
if vecmin(margin) < 0
  echo error: ota device out of saturation
  print margin
  let bad = 1
end

if bad > 0
  quit 1
end

* gain against differential output
dc vid -3m 3m 1u
let vod = v(outp) - v(outn)
let gain = abs(deriv(vod))
meas dc vidlo find v(ind) when vod=-0.4
meas dc vidhi find v(ind) when vod=0.4
meas dc gain0 find gain when vod=0
meas dc gainmin min gain from=vidlo to=vidhi
set vidlo = $&vidlo
set vidhi = $&vidhi
let a0_db = db(gain0)
let gain_swing_db = db(gainmin)
echo a0_db = $&a0_db
echo gain_swing_db = $&gain_swing_db

* white noise well above the flicker corner
noise v(outp,outn) vid lin 1 20meg 20meg
let gamma_nf = inoise_spectrum^2 * op1.gm1 / (8 * 1.380649e-23 * op1.tk)
echo gamma_nf = $&gamma_nf

* drain current, gm/id and vds - vdss of every device at the centre and the ends of the swing
foreach point 0 $vidlo $vidhi
  alter vid dc = $point
  op
  let vout = v(outp) - v(outn)
  foreach device xtail xinp xinn xcaspa xcaspb xsrca xsrcb
    let id = abs(@n.xota.{$device}.nsg13_lv_pmos[ids])
    let gmid = @n.xota.{$device}.nsg13_lv_pmos[gm] / id
    let headroom = abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
    let microamps = id * 1e6
    echo vod $&vout device $device id $&microamps uA gmid $&gmid headroom $&headroom V
  end
  foreach device xfolda xfoldb xcasna xcasnb
    let id = @n.xota.{$device}.nsg13_lv_nmos[ids]
    let gmid = @n.xota.{$device}.nsg13_lv_nmos[gm] / id
    let headroom = @n.xota.{$device}.nsg13_lv_nmos[vds] - @n.xota.{$device}.nsg13_lv_nmos[vdss]
    let microamps = id * 1e6
    echo vod $&vout device $device id $&microamps uA gmid $&gmid headroom $&headroom V
  end
end
.endc
.end
