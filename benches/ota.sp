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
let tk = v(tkelvin)
if abs(cm - 0.6) > 0.02
  echo error: output common mode $&cm V
  quit 1
end

* the post script checks saturation at the centre, and lists each device at the centre and the ends
show all : ids gm vds vdss > ota_centre.txt

* gain against differential output
* a coarse sweep finds the input for the ends of the swing, and a fine one 25% past them reads the gain,
* since the boosted gain reaches the ends within a few uV
dc vid -3m 3m 1u
let vod = v(outp) - v(outn)
meas dc vidlo find v(ind) when vod=-0.4
meas dc vidhi find v(ind) when vod=0.4
let start = 1.25 * vidlo
let stop = 1.25 * vidhi
let step = (stop - start) / 2000
dc vid $&start $&stop $&step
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

* white noise well above the flicker corner, for the pair's gamma
noise v(outp,outn) vid lin 1 20meg 20meg
let white = inoise_spectrum
echo "inoise $&white kelvin $&op1.tk" > ota_white.txt

alter vid dc = $vidlo
op
show all : ids gm vds vdss > ota_low.txt
alter vid dc = $vidhi
op
show all : ids gm vds vdss > ota_high.txt
.endc
.end
