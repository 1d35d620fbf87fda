* supply, references and static phases, mode 0 for hold and 1 for sampling
* advance 1 in sampling opens S_bp alone (ph1a low, ph1 high): the summing node at the sampling instant
vdd vdd 0 {vdd}
vref vcm 0 {vcm}
vpd pd 0 0
vpreset preset 0 0
vmode mode 0 0
vadvance advance 0 0
bph1 ph1 0 v = v(vdd) * v(mode)
bph1b ph1b 0 v = v(vdd) * (1 - v(mode))
bph1a ph1a 0 v = v(vdd) * v(mode) * (1 - v(advance))
bph1ab ph1ab 0 v = v(vdd) * (1 - v(mode) * (1 - v(advance)))
bph2 ph2 0 v = v(vdd) * (1 - v(mode))
bph2b ph2b 0 v = v(vdd) * v(mode)

* inputs at the common mode through the source resistance
vsp sp 0 dc {vcm} ac 1
vsn sn 0 {vcm}
rsp sp inp 100
rsn sn inn 100

xload 0 outp outn ap an bp bn nextstage_quiet

* dc levels for nodes that only capacitors hold, all noiseless
* bootstrapped gates that are on sit one supply above their input, as the boot capacitor holds them; the
* reset switches' input is rmid, between the outputs
bginp ginp 0 v = v(mode) * (v(inp) + v(vdd))
bginn ginn 0 v = v(mode) * (v(inn) + v(vdd))
bgrstp grstp 0 v = v(mode) * ((v(outp) + v(outn)) / 2 + v(vdd))
bgrstn grstn 0 v = v(mode) * ((v(outp) + v(outn)) / 2 + v(vdd))
bgfbp gfbp 0 v = (1 - v(mode)) * (v(outp) + v(vdd))
bgfbn gfbn 0 v = (1 - v(mode)) * (v(outn) + v(vdd))
* the extracted core names a switch's gate xinp_gate, the schematic xinp.gate; the name that the core
* lacks is a new node on a resistor alone
rginp ginp xs.xcore.xinp_gate 1k noisy=0
rginn ginn xs.xcore.xinn_gate 1k noisy=0
rgrstp grstp xs.xcore.xrstp_gate 1k noisy=0
rgrstn grstn xs.xcore.xrstn_gate 1k noisy=0
rgfbp gfbp xs.xcore.xfbp_gate 1k noisy=0
rgfbn gfbn xs.xcore.xfbn_gate 1k noisy=0
rsginp ginp xs.xcore.xinp.gate 1k noisy=0
rsginn ginn xs.xcore.xinn.gate 1k noisy=0
rsgrstp grstp xs.xcore.xrstp.gate 1k noisy=0
rsgrstn grstn xs.xcore.xrstn.gate 1k noisy=0
rsgfbp gfbp xs.xcore.xfbp.gate 1k noisy=0
rsgfbn gfbn xs.xcore.xfbn.gate 1k noisy=0

* cmfb node at the steady voltage of its sense capacitors
bdcm dcm 0 v = v(vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
ldcm dcm vcmc 1e9
