.subckt cmfb vdd vss outp outn vcmc vcm vbref ph1 ph1b ph2 ph2b preset pd

* preset complement
xprsp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u
xprsn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u

* sense capacitors, 600 ff each as four 10 um units
* The fold-source gates put about 2.5 pF on vcmc. With 100 fF here the loop was slow and the
* switch charge left 27 mV of output cm error at ss_cold, so Cc is 600 fF.
* Each capacitor is drawn as four units of a common-centroid array and is listed the same way.
xccp1 vcmc outp cap_cmim w=10u l=10u
xccp2 vcmc outp cap_cmim w=10u l=10u
xccp3 vcmc outp cap_cmim w=10u l=10u
xccp4 vcmc outp cap_cmim w=10u l=10u
xccn1 vcmc outn cap_cmim w=10u l=10u
xccn2 vcmc outn cap_cmim w=10u l=10u
xccn3 vcmc outn cap_cmim w=10u l=10u
xccn4 vcmc outn cap_cmim w=10u l=10u

* refresh capacitors, 1.2 pf each as four 14.14 um units
xcrp1 rbp rap cap_cmim w=14.14u l=14.14u
xcrp2 rbp rap cap_cmim w=14.14u l=14.14u
xcrp3 rbp rap cap_cmim w=14.14u l=14.14u
xcrp4 rbp rap cap_cmim w=14.14u l=14.14u
xcrn1 rbn ran cap_cmim w=14.14u l=14.14u
xcrn2 rbn ran cap_cmim w=14.14u l=14.14u
xcrn3 rbn ran cap_cmim w=14.14u l=14.14u
xcrn4 rbn ran cap_cmim w=14.14u l=14.14u

* refresh on ph2, output side near 0.6 v
* Long-L nmos halves of these gates keep them conducting at ss_cold, where short devices are off near 0.6 V.
xs2apn rap ph2 vcm vss sg13_lv_nmos w=1u l=1u
xs2app rap ph2b vcm vdd sg13_lv_pmos w=1u l=0.5u
xs2ann ran ph2 vcm vss sg13_lv_nmos w=1u l=1u
xs2anp ran ph2b vcm vdd sg13_lv_pmos w=1u l=0.5u
xs2bp rbp ph2 vbref vss sg13_lv_nmos w=0.5u l=0.13u
xs2bn rbn ph2 vbref vss sg13_lv_nmos w=0.5u l=0.13u

* share with sense capacitors on ph1
xs1apn rap ph1 outp vss sg13_lv_nmos w=1u l=1u
xs1app rap ph1b outp vdd sg13_lv_pmos w=1u l=0.5u
xs1ann ran ph1 outn vss sg13_lv_nmos w=1u l=1u
xs1anp ran ph1b outn vdd sg13_lv_pmos w=1u l=0.5u
xs1bp rbp ph1 vcmc vss sg13_lv_nmos w=0.5u l=0.13u
xs1bn rbn ph1 vcmc vss sg13_lv_nmos w=0.5u l=0.13u

* output preset, from the pd release until preset falls
* The switches hold the running ota at vcm while the bias starts, and at 8 um they let the output cm drift
* 130 mV at ss_cold. In power-down they are off and the outputs are pulled to ground, because from vcm the
* ota's output stacks leak about 3 uA a side at ff, 85 C. The nmos halves are stacks of short devices, which
* leak 0.14 uA a side there against 1.5 uA for one 40u/1u device, at 0.78 kohm at ss_cold. The pmos halves
* have their gate area, so that the channel charges roughly cancel at the release.
xprpn outp opre prp vss sg13_lv_nmos w=40u l=0.25u ng=4
xprpn2 prp opre vcm vss sg13_lv_nmos w=40u l=0.25u ng=4
xprpp outp opreb vcm vdd sg13_lv_pmos w=40u l=0.5u ng=4
xprnn outn opre prn vss sg13_lv_nmos w=40u l=0.25u ng=4
xprnn2 prn opre vcm vss sg13_lv_nmos w=40u l=0.25u ng=4
xprnp outn opreb vcm vdd sg13_lv_pmos w=40u l=0.5u ng=4

* output preset gate, opre = preset and not pd
xpdip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xpdin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xogp1 opreb preset vdd vdd sg13_lv_pmos w=1u l=0.13u
xogp2 opreb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xogn1 opreb preset og vss sg13_lv_nmos w=1u l=0.13u
xogn2 og pdb vss vss sg13_lv_nmos w=1u l=0.13u
xoip opre opreb vdd vdd sg13_lv_pmos w=4u l=0.13u
xoin opre opreb vss vss sg13_lv_nmos w=2u l=0.13u

* output pull-down in power-down
xpdop outp pd vss vss sg13_lv_nmos w=1u l=0.13u
xpdon outn pd vss vss sg13_lv_nmos w=1u l=0.13u

* cmfb preset
xprc vcmc preset vbref vss sg13_lv_nmos w=2u l=0.13u
xprapn rap preset vcm vss sg13_lv_nmos w=1u l=1u
xprapp rap presetb vcm vdd sg13_lv_pmos w=1u l=0.5u
xprann ran preset vcm vss sg13_lv_nmos w=1u l=1u
xpranp ran presetb vcm vdd sg13_lv_pmos w=1u l=0.5u
xprbp rbp preset vbref vss sg13_lv_nmos w=0.5u l=0.13u
xprbn rbn preset vbref vss sg13_lv_nmos w=0.5u l=0.13u

.ends cmfb
