wake: power-down release to the first samples flagged ready, on both paths through the synchroniser
.include ../spice/sha.spice
.include ../build/seq.spice
.include load.spice

* supply and references
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)

* pd falls just after the rising edge at 100 ns, and in the second run 1 ns before it
.param pd_fall = 100.2n
vpd pd 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall + 0.2n} 0)

* input alternates -fs and +fs, changing in mid-hold
vsp sp 0 pulse(0.4 0.8 75n 1n 1n 99n 200n)
vsn sn 0 pulse(0.8 0.4 75n 1n 1n 99n 200n)
rsp sp inp 100
rsn sn inn 100

* seq's power-on reset input is low, as long after power-up: where the operating point fails, ngspice's
* transient fallback ramps the supply, and the por cell would then hold seq cleared through the whole record
vporin porin 0 0
xseq clk pd porin preset ready vdd 0 seq

* a first guess of the cleared flops of seq, without which the operating point at ss_cold fails in gmin stepping
.nodeset v(xseq.count\[0\])=0 v(xseq.count\[1\])=0 v(xseq.count\[2\])=0 v(xseq.run)=0 v(xseq.sync_meta)=0
+ v(xseq.gated_clk)=0 v(preset)={vdd} v(ready)=0

xsha vdd 0 inp inn outp outn clk vcm pd preset ph2 ph2b ph2a por sha
xload vdd 0 outp outn ph2 ph2b ph2a ap an bp bn nextstage

* each run starts from the operating point in power-down, the worst parked state of the cmfb:
* the outputs are at ground, the refresh capacitors are held across vcm and vbref, and vbref is pulled to
* ground, 0.35 V from its steady value
* each record ends eight holds after the fourth flagged one, for the final values

.control
save v(outp) v(outn) v(vcm) v(ready) v(ph2a) v(pd)

* steps of up to 1 ns between the clock edges; the local error control sets them near the edges

* long path: the synchroniser takes the release on the second edge after it
tran 0.1n 2.05u 0 1n
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let reference = v(vcm)
let flag = v(ready)
let hold = v(ph2a)
let release = v(pd)
linearize diff cm reference flag hold release
set wr_singlescale
wrdata wake_after.txt diff cm reference flag hold release

* short path: the release is taken on the first edge, so the bias has a period less before the preset ends
alterparam pd_fall=98.8n
reset
tran 0.1n 1.95u 0 1n
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let reference = v(vcm)
let flag = v(ready)
let hold = v(ph2a)
let release = v(pd)
linearize diff cm reference flag hold release
wrdata wake_before.txt diff cm reference flag hold release
.endc
.end
