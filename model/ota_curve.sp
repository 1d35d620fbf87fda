ota_curve: differential output against input, the common mode closed at dc

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vpd pd 0 0

xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias

* differential input around vsum, swept finely enough that the boosted gain has about a thousand points
* over the swing
vid ind 0 dc 0
einp inp vsum ind 0 0.5
einn inn vsum ind 0 -0.5

xota vdd 0 inp inn outp outn vbp vbpc vbnc vcmc ota
cloadp outp 0 4.5p
cloadn outn 0 4.5p

* noiseless common-mode loop as in the ota bench
bcm cmdrive 0 v=max(0, min(v(vdd), v(vbref) + 1000*((v(outp)+v(outn))/2 - v(vcm))))
rcm cmdrive vcmc 1e6
ccm vcmc 0 1

.control
dc vid -2m 2m 0.1u
let vod = v(outp) - v(outn)
let vin = v(ind)
wrdata ota_curve.txt vod vin
.endc
.end
