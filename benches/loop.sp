loop: hold and sampling loop gains by double injection
.include ../spice/sha_analog.spice
.include static.spice
.include static_bench.spice

* probes: differential at the ota inputs, common mode at the cmfb output
vtp gp xp dc 0 ac 0
vtn gn xn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0
vtc vcmo vcmc dc 0 ac 0
itc 0 vcmo dc 0 ac 0

xs vdd 0 inp inn outp outn vcm pd preset ph1 ph1b ph1a ph1ab ph2 ph2b xp xn gp gn outp outn vcmc vcmo vsum vbref sha_analog

* summing nodes held at dc around the ota, as the held charge does
bdxp dxp 0 v = v(vsum) + (1 - v(mode)) * (v(outp) - v(vcm))
bdxn dxn 0 v = v(vsum) + (1 - v(mode)) * (v(outn) - v(vcm))
ldxp dxp xp 1e9
ldxn dxn xn 1e9

.control
op
let common = (v(outp) + v(outn)) / 2 - v(vcm)
* the post script checks that every ota device is saturated, by the gate net that names its part
show all : ids vds vdss > ota_op.txt
let unsaturated = 0
echo "op output common mode error $&common V"

* the feedback switches conduct in hold only if the gate levels reached their nets
let fbgap = abs(v(xs.xcore.bpp) - v(outp)) + abs(v(xs.xcore.bpn) - v(outn))
if fbgap > 1e-3
  echo "error: bottom plates $&fbgap V off the outputs, the feedback switches are not biased"
  let unsaturated = unsaturated + 1
end
if abs(common) < 0.02 and unsaturated = 0
  set wr_singlescale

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
  let vreturn = ac1.v(xp) - ac1.v(xn)
  let vdrive = ac1.v(gp) - ac1.v(gn)
  let ireturn = i(vtp) - i(vtn)
  wrdata dm_hold.txt vreturn vdrive ireturn

  * common mode, hold
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  alter @itc[acmag] = 0
  let vreturn = ac3.v(vcmc)
  let vdrive = ac3.v(vcmo)
  let ireturn = i(vtc)
  wrdata cm_hold.txt vreturn vdrive ireturn

  * common mode, sampling with the outputs shorted
  alter vmode dc = 1
  alter @vtc[acmag] = 1
  ac dec 20 1k 10g
  alter @vtc[acmag] = 0
  alter @itc[acmag] = 1
  ac dec 20 1k 10g
  let vreturn = ac5.v(vcmc)
  let vdrive = ac5.v(vcmo)
  let ireturn = i(vtc)
  wrdata cm_sampling.txt vreturn vdrive ireturn
else
  echo "error: operating point rejected, no loop figures"
end
.endc
.end
