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
edxp dxp vsum outp vcm 0.8
edxn dxn vsum outn vcm 0.8
rdxp dxp xp 20k noisy=0
rdxn dxn xn 20k noisy=0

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

* the feedback switches conduct in hold only if the gate levels reached their nets
let fbgap = abs(v(xs.xcore.bpp) - v(outp)) + abs(v(xs.xcore.bpn) - v(outn))
if fbgap > 1e-3
  echo "error: bottom plates $&fbgap V off the outputs, the feedback switches are not biased"
  let unsaturated = unsaturated + 1
end

if abs(common) < 0.02 and unsaturated = 0
  let kelvin = v(celsius) + 273.15
  * feedback factor from the summing node's response to the output, driven in series with the ota's
  * outputs at 100 MHz, near the loop's crossover, so the input pair's miller capacitance counts. The
  * 20 kohm dc path follows the output with the factor of the pass before, so a second pass removes
  * its share.
  let beta = 2e-12 / (2e-12 + @n.xs.xota.xinp.nsg13_lv_pmos[cgg] + 40e-15)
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
  noise v(rd) vsp dec 20 10 10g
  * the density is in the plot before the integrated noise
  set wr_singlescale
  setplot previous
  wrdata noise.txt onoise_spectrum
  setplot next
  * the integrated noise is now the current plot
  * input-referred with the hold gain of one; Cs is 2.0 pF a side
  let sampled = 2 * 1.380649e-23 * kelvin / 2e-12
  let noise_uv = 1e6 * sqrt(sampled + onoise_total^2)
  let ota_uv = 1e6 * onoise_total
  echo "ota_uv = $&ota_uv"
  echo "noise_uv = $&noise_uv"
else
  echo "error: operating point rejected, no noise figure"
end
.endc
.end
