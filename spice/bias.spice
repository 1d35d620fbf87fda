.subckt bias vdd vss pd vbp vbpc vbnc vbref vsum

* pd inverter
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* constant-gm core, 40u a branch
* rsil rises with temperature about as fast as the mobility falls, so the current stays flat from -40 to 85 C
* twice the copies' current, so the core charges the 10 pF on vbp within 300 ns of the pd release
xcorep1 vbn vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xcorep2 vbp vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xcoren1 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=4
xcoren2a vbp vbn rtop vss sg13_lv_nmos w=20u l=2u ng=4
xcoren2b vbp vbn rtop vss sg13_lv_nmos w=20u l=2u ng=4
xcoren2c vbp vbn rtop vss sg13_lv_nmos w=20u l=2u ng=4
xcoren2d vbp vbn rtop vss sg13_lv_nmos w=20u l=2u ng=4
xrcore rtop vss vss rsil w=1u l=364u

* start-up
* xsun copies the core's nmos diode at 0.4 of its width, so the injection stays on until vbn is near its
* final value (0.32 of 0.36 V at ss, 85 C, 1.08 V), and the running core holds sup at least 170 mV under
* vbn at the corners and crossings (ff_wcs the least). With a 0.15u/10u pull-up the injection fell off at vbn = 0.21 V and at
* ss, 85 C, 1.08 V vbref settled about 420 ns after the pd release; now 275 ns. The pull-up draws a few uA
* while active and none in power-down.
xsup sup pd vdd vdd sg13_lv_pmos w=0.5u l=1.5u
xsun sup vbn vss vss sg13_lv_nmos w=8u l=2u
xsuoff sup pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsuinj vbp sup vbn vss sg13_lv_nmos w=4u l=0.5u

* nmos cascode bias
* the narrow diode tracks the fold vdsat over corners; its width shares the headroom under a 0.4 V
* output equally between fold and cascode at ff, 85 C, 1.08 V
xbncp vbnc vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbncn vbnc vbnc vss vss sg13_lv_nmos w=2.6u l=1u

* pmos cascode bias
* the cascode replica sits on 7.4 kohm of rppd, which holds the pmos sources about 45 mV above vdsat at tt
xbpcn vbpc vbn vss vss sg13_lv_nmos w=10u l=2u ng=2
xbpcp vbpc vbpc bpcm vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbpcr vdd bpcm vdd rppd w=1u l=28.6u

* fold-source replica for vbref
* twice the reference, because in preset vbref charges the fold-source gates on vcmc; at 20 uA it was still
* 9 mV low 400 ns after the pd release at ss, 85 C, 1.08 V
xrefp vbref vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xrefc vbref vbnc reff vss sg13_lv_nmos w=64u l=1u ng=8
xreff reff vbref vss vss sg13_lv_nmos w=36u l=1u ng=4

* vsum
xsumsw sumt pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xsumtop sumt vsum vss rppd w=1u l=169u
xsumbot vsum vss vss rppd w=1u l=56u
xcsum vsum vss cap_cmim w=50u l=50u

* power down
xpdbp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdbpc vbpc pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpdbn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u
xpdbnc vbnc pd vss vss sg13_lv_nmos w=2u l=0.13u
xpdref vbref pd vss vss sg13_lv_nmos w=2u l=0.13u

.ends bias
