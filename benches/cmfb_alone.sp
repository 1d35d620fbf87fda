cmfb_alone: the drawn cmfb alone, output common mode at the end of hold under full-scale steps
.include ../spice/bootsw.spice
.include ../spice/sha_core.spice
.include ../spice/ota.spice
.include ../spice/bias.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0

* preset for the first three periods, released as ph1 rises
vpreset preset 0 pwl(0 {vdd} 300.8n {vdd} 301n 0)

* phases as in core.sp, 100 ns period with 200 ps edges
* ph2a falls 1.2 ns before ph2, as ph1a does before ph1
vph1 ph1 0 pulse(0 {vdd} 1n 0.2n 0.2n 48.8n 100n)
vph1b ph1b 0 pulse({vdd} 0 1n 0.2n 0.2n 48.8n 100n)
vph1a ph1a 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.6n 100n)
vph1ab ph1ab 0 pulse({vdd} 0 1n 0.2n 0.2n 47.6n 100n)
vph2 ph2 0 pulse(0 {vdd} 51.2n 0.2n 0.2n 48.4n 100n)
vph2b ph2b 0 pulse({vdd} 0 51.2n 0.2n 0.2n 48.4n 100n)
vph2a ph2a 0 pulse(0 {vdd} 51.2n 0.2n 0.2n 47.2n 100n)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

* the analog part as in sha_analog.spice, without its top-level wiring
xbias vdd 0 pd vbp vbpc vbnc vbref vsum bias
xcore vdd 0 inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b sha_core
xota vdd 0 xn xp outp outn vbp vbpc vbnc vcmc ota
xcmfb vdd 0 outp outn vcmc vcm vbref ph1 ph1b ph2 ph2b preset pd cmfb
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

* steps of up to 1 ns between the clock edges; the local error control sets them near the edges
.tran 0.1n 2.7u 0 1n
.control
save v(outp) v(outn) v(vcm)
run

* holds 15 to 26, 1.2 us after the preset release, each read as ph2a starts to fall
* The values are read from the linearized record rather than by meas, whose printed lines signoff
* would take as figures.
linearize v(outp) v(outn) v(vcm)
let step = time[1] - time[0]
let error = abs((v(outp) + v(outn)) / 2 - v(vcm))
let stop = time[length(time) - 1]
if stop < 2.699e-6
  echo "error: the transient stopped at $&stop s, no common-mode figure"
else
  let worst = 0
  let hold = 15
  while hold < 27
    let held = error[floor((hold * 100e-9 + 98.6e-9) / step + 0.5)]
    if held > worst
      let worst = held
    end
    let hold = hold + 1
  end
  let cm_mv = 1e3 * worst
  echo "cm_mv = $&cm_mv"
end
.endc
.end
