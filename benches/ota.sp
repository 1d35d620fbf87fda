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
* saturation margins, vds - vdss
let margin = vector(11)
let margin[0] = abs(@n.xota.xtail.nsg13_lv_pmos[vds]) - abs(@n.xota.xtail.nsg13_lv_pmos[vdss])
let margin[1] = abs(@n.xota.xinp.nsg13_lv_pmos[vds]) - abs(@n.xota.xinp.nsg13_lv_pmos[vdss])
let margin[2] = abs(@n.xota.xinn.nsg13_lv_pmos[vds]) - abs(@n.xota.xinn.nsg13_lv_pmos[vdss])
let margin[3] = abs(@n.xota.xfolda.nsg13_lv_nmos[vds]) - abs(@n.xota.xfolda.nsg13_lv_nmos[vdss])
let margin[4] = abs(@n.xota.xfoldb.nsg13_lv_nmos[vds]) - abs(@n.xota.xfoldb.nsg13_lv_nmos[vdss])
let margin[5] = abs(@n.xota.xcasna.nsg13_lv_nmos[vds]) - abs(@n.xota.xcasna.nsg13_lv_nmos[vdss])
let margin[6] = abs(@n.xota.xcasnb.nsg13_lv_nmos[vds]) - abs(@n.xota.xcasnb.nsg13_lv_nmos[vdss])
let margin[7] = abs(@n.xota.xcaspa.nsg13_lv_pmos[vds]) - abs(@n.xota.xcaspa.nsg13_lv_pmos[vdss])
let margin[8] = abs(@n.xota.xcaspb.nsg13_lv_pmos[vds]) - abs(@n.xota.xcaspb.nsg13_lv_pmos[vdss])
let margin[9] = abs(@n.xota.xsrca.nsg13_lv_pmos[vds]) - abs(@n.xota.xsrca.nsg13_lv_pmos[vdss])
let margin[10] = abs(@n.xota.xsrcb.nsg13_lv_pmos[vds]) - abs(@n.xota.xsrcb.nsg13_lv_pmos[vdss])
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
let a0_db = db(gain0)
let gain_swing_db = db(gainmin)
echo a0_db = $&a0_db
echo gain_swing_db = $&gain_swing_db

* white noise well above the flicker corner
noise v(outp,outn) vid lin 1 20meg 20meg
let gamma_nf = inoise_spectrum^2 * op1.gm1 / (8 * 1.380649e-23 * op1.tk)
echo gamma_nf = $&gamma_nf
.endc
.end
