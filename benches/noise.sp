noise: hold configuration, read across the next-stage capacitors
.include ../spice/sha_analog.spice
.include static.spice
.include static_bench.spice

xs vdd 0 inp inn outp outn vcm pd preset ph1 ph1b ph1a ph1ab ph2 ph2b xp xn xp xn otap otan vcmc vcmc vsum vbref sha_analog

* the next stage's switches are noiseless resistors, since their kT/C belongs to that stage
* zero-valued at the ota outputs, where the feedback factor is measured
vtp otap outp dc 0 ac 0
vtn otan outn dc 0 ac 0

brd rd 0 v = v(ap) - v(bp) - v(an) + v(bn)
btemp celsius 0 v = temper

* summing nodes held at dc around the ota, as the held charge does
* S_bp resets the summing node every cycle, so a noise current into it (the open S_bp, gate current)
* integrates over one 47 ns hold at most; 20 kohm across the 2.6 pF node gives that time constant.
* The dc path follows the output with the feedback factor of the capacitors, set after the operating
* point, so that the ota noise below a few MHz sees the same noise gain as in the hold.
* The meters (vmdp, vmdn) give the current of that path for the capacitance of the summing node.
edxp dxp vsum outp vcm 0.8
edxn dxn vsum outn vcm 0.8
vmdp dxp dmp dc 0
vmdn dxn dmn dc 0
rdxp dmp xp 20k noisy=0
rdxn dmn xn 20k noisy=0

* ac current into the summing nodes, through meters, for their capacitance at the sampling instant
ixp 0 ixp dc 0 ac 0
ixn 0 ixn dc 0 ac 0
vmip ixp xp dc 0
vmin ixn xn dc 0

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
  let kelvin = v(celsius) + 273.15
  set kelvin = "$&kelvin"
  set wr_singlescale

  * The sampling instant: ph1 high with S_bp open. The charge that S_bp freezes is that of the whole
  * summing node, Cs and Cp, and the post script (noise.py) fits both to the currents into the node:
  * i = jw (Cp vx + Cs (vx - vb)), with i the ac current into the node other than through its
  * capacitances (the drive and the dc path). One pass drives the nodes with a current, one drives
  * the inputs, so the two capacitances are told apart. Gate overlap, Miller, the S_bp junction,
  * the wiring and the coupling of xp to xn count, of whichever netlist runs.
  alter vmode dc = 1
  alter vadvance dc = 1
  op
  let inputgap = abs(v(xs.xcore.bpp) - v(inp)) + abs(v(xs.xcore.bpn) - v(inn))
  if inputgap > 1e-3
    echo "error: bottom plates $&inputgap V off the inputs in sampling, the input switches are not biased"
  end
  alter @vsp[acmag] = 0
  alter @ixp[acmag] = 0.5
  alter @ixn[acmag] = 0.5
  alter @ixn[acphase] = 180
  ac dec 10 1meg 20meg
  let vx = v(xp) - v(xn)
  let vb = v(xs.xcore.bpp) - v(xs.xcore.bpn)
  let ix = i(vmip) - i(vmin) + i(vmdp) - i(vmdn)
  wrdata sampling_current.txt vx vb ix
  alter @ixp[acmag] = 0
  alter @ixn[acmag] = 0
  alter @vsp[acmag] = 0.5
  alter @vsn[acmag] = 0.5
  alter @vsn[acphase] = 180
  ac dec 10 1meg 20meg
  let vx = v(xp) - v(xn)
  let vb = v(xs.xcore.bpp) - v(xs.xcore.bpn)
  let ix = i(vmip) - i(vmin) + i(vmdp) - i(vmdn)
  wrdata sampling_input.txt vx vb ix
  * the capacitive divider of the sampling instant starts the search for the hold feedback factor
  let beta = mean(mag(vx / vb))
  alter @vsp[acmag] = 1
  alter @vsn[acmag] = 0
  alter @vsn[acphase] = 0
  alter vmode dc = 0
  alter vadvance dc = 0

  * feedback factor from the summing node's response to the output, driven in series with the ota's
  * outputs at 100 MHz, near the loop's crossover, so the input pair's miller capacitance counts. The
  * 20 kohm dc path follows the output with the factor of the pass before, so a second pass removes
  * its share.
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  repeat 2
    alter edxp gain = $&beta
    alter edxn gain = $&beta
    ac lin 1 100meg 100meg
    let beta = mag((v(xp) - v(xn)) / (v(outp) - v(outn)))
  end
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  echo "beta = $&beta"
  alter edxp gain = $&beta
  alter edxn gain = $&beta

  * one summary point: the integrated noise of every generator, which noise.py adds up by device group
  noise v(rd) vsp dec 20 10 10g 1
  * the density is in the plot before the integrated noise
  setplot previous
  wrdata noise.txt onoise_spectrum
  setplot next
  * the integrated noise is now the current plot; with the hold gain of one it is input-referred
  print all > totals.txt
  echo "kelvin = $kelvin" >> totals.txt
  let ota_uv = 1e6 * onoise_total
  echo "ota_uv = $&ota_uv"
else
  echo "error: operating point rejected, no noise figure"
end
.endc
.end
