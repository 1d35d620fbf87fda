ota_alone: the drawn ota alone in the hold feedback network, differential loop gain by double injection
.include ../spice/bias.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0

xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias
xota vdd 0 gn gp outp outn vbp vbpc vbnc vcmc ota

* loop break at the ota inputs
vtp gp xp dc 0 ac 0
vtn gn xn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0

* flipped sampling capacitors, each output onto the input that inverts it
xcsp xp outp cap_cmim w=12.86u l=12.86u m=8
xcsn xn outn cap_cmim w=12.86u l=12.86u m=8

* The summing node's other parasitics (switches, wiring) are 0.11 pF a side. The noise bench finds
* 0.85 pF in all with the ota schematic, whose inputs alone show 0.74 pF by ac at the same operating
* point (tt, 85 C), the pair's 0.60 pF and the Miller share of its gate-drain overlap on the fold node.
cpp xp 0 0.11p
cpn xn 0 0.11p

* hold load, the core's 7 pF and the next stage's 2 pF a side
xcnp outp 0 cap_cmim w=24.1u l=24.1u m=8
xcnn outn 0 cap_cmim w=24.1u l=24.1u m=8
xclp outp 0 cap_cmim w=36.46u l=36.46u
xcln outn 0 cap_cmim w=36.46u l=36.46u

* summing nodes held at dc by the charge on the sampling capacitors
bdxp dxp 0 v = v(vsum) + v(outp) - v(vcm)
bdxn dxn 0 v = v(vsum) + v(outn) - v(vcm)
ldxp dxp xp 1e9
ldxn dxn xn 1e9

* ideal common-mode feedback, the dc law of the cmfb's sense capacitors
bcm vcmc 0 v = v(vbref) + (v(outp) + v(outn)) / 2 - v(vcm)

.control
op
show all : ids vds vdss > ota_op.txt
let common = (v(outp) + v(outn)) / 2 - v(vcm)
echo "op output common mode error $&common V"
if abs(common) < 0.02
  set wr_singlescale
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
  let vreturn = ac1.v(xp) - ac1.v(xn)
  let vdrive = ac1.v(gp) - ac1.v(gn)
  let ireturn = i(vtp) - i(vtn)
  wrdata dm_hold.txt vreturn vdrive ireturn
else
  echo "error: output common mode $&common V off vcm, no loop figure"
end
.endc
.end
