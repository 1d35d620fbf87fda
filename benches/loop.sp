loop: hold and sampling loop gains by double injection
.include ../spice/sha.spice
.include static.spice
.include static_bench.spice

* probes: differential at the ota inputs, common mode at the cmfb output
vtp gp xp dc 0 ac 0
vtn gn xn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
vtc vcmo vcmc dc 0 ac 0
itc 0 vcmo dc 0 ac 0

xs vdd 0 inp inn outp outn vcm pd ready ph1 ph1b ph1a ph1ab ph2 ph2b xp xn gp gn vcmc vcmo vsum vbref sha_static

* summing nodes held at dc around the ota, as the held charge does
bdxp dxp 0 v = v(vsum) + (1 - v(mode)) * (v(outp) - v(vcm))
bdxn dxn 0 v = v(vsum) + (1 - v(mode)) * (v(outn) - v(vcm))
ldxp dxp xp 1e9
ldxn dxn xn 1e9

.control
op
let common = (v(outp) + v(outn)) / 2 - v(vcm)
let unsaturated = 0
foreach device xtail xinp xinn xcaspa xcaspb xsrca xsrcb
  let vds = @n.xs.xota.{$device}.nsg13_lv_pmos[vds]
  let vdss = @n.xs.xota.{$device}.nsg13_lv_pmos[vdss]
  if vds < vdss
    echo "error: $device is not saturated, vds $&vds vdsat $&vdss"
    let unsaturated = unsaturated + 1
  end
end
foreach device xfolda xfoldb xcasna xcasnb
  let vds = @n.xs.xota.{$device}.nsg13_lv_nmos[vds]
  let vdss = @n.xs.xota.{$device}.nsg13_lv_nmos[vdss]
  if vds < vdss
    echo "error: $device is not saturated, vds $&vds vdsat $&vdss"
    let unsaturated = unsaturated + 1
  end
end
echo "op output common mode error $&common V"
if abs(common) < 0.02 and unsaturated = 0
  * T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return) / v(drive), Ti = i(return) / i(drive)

  * differential, hold
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  ac dec 20 1k 10g
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 20 1k 10g
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  let tv = -(ac1.v(xp) - ac1.v(xn)) / (ac1.v(gp) - ac1.v(gn))
  let ix = ac2.i(vtp) - ac2.i(vtn)
  let ti = ix / (1 - ix)
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gainmag = mag(gain)
  let phase = cph(gain) * 180 / pi
  meas ac dmcross when gainmag=1 fall=1
  meas ac dmphase find phase at=dmcross
  let pm_deg = 180 + dmphase

  * common mode, hold
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  alter @itc[acmag] = 0
  let tv = -ac3.v(vcmc) / ac3.v(vcmo)
  let ix = ac4.i(vtc)
  let ti = ix / (1 - ix)
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gainmag = mag(gain)
  let phase = cph(gain) * 180 / pi
  meas ac holdcross when gainmag=1 fall=1
  meas ac holdphase find phase at=holdcross

  * common mode, sampling with the outputs shorted
  alter vmode dc = 1
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  let tv = -ac5.v(vcmc) / ac5.v(vcmo)
  let ix = ac6.i(vtc)
  let ti = ix / (1 - ix)
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gainmag = mag(gain)
  let phase = cph(gain) * 180 / pi
  meas ac samplecross when gainmag=1 fall=1
  meas ac samplephase find phase at=samplecross

  let holdmargin = 180 + ac4.holdphase
  let samplemargin = 180 + samplephase
  let cm_pm_deg = samplemargin
  if holdmargin < samplemargin
    let cm_pm_deg = holdmargin
  end
  let holdcross = ac4.holdcross
  let dmcross = ac2.dmcross
  let pm_deg = ac2.pm_deg
  echo "crossover: differential $&dmcross Hz, cm hold $&holdcross Hz, cm sampling $&samplecross Hz"
  echo "cm margin: hold $&holdmargin, sampling $&samplemargin"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
else
  echo "error: operating point rejected, no loop figures"
end
.endc
.end
