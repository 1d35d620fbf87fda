.subckt bias vdd vss pd vbp vbpc vbnc vbref vsum

* pd inverter
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* constant-gm core, 20u a branch
xcorep1 vbn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xcorep2 vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xcoren1 vbn vbn vss vss sg13_lv_nmos w=10u l=2u ng=2
xcoren2a vbp vbn rtop vss sg13_lv_nmos w=10u l=2u ng=2
xcoren2b vbp vbn rtop vss sg13_lv_nmos w=10u l=2u ng=2
xcoren2c vbp vbn rtop vss sg13_lv_nmos w=10u l=2u ng=2
xcoren2d vbp vbn rtop vss sg13_lv_nmos w=10u l=2u ng=2
xrcore rtop vss vss rppd w=1u l=19u

* start-up
xsup sup pd vdd vdd sg13_lv_pmos w=0.15u l=10u
xsun sup vbn vss vss sg13_lv_nmos w=2u l=0.5u
xsuoff sup pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xsuinj vbp sup vbn vss sg13_lv_nmos w=1u l=0.5u

* nmos cascode bias
xbncp vbnc vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xbncn1 vbnc vbnc bncm vss sg13_lv_nmos w=21.3u l=1u ng=2
xbncn2 bncm vbnc vss vss sg13_lv_nmos w=3u l=2u

* pmos cascode bias
xbpcn vbpc vbn vss vss sg13_lv_nmos w=10u l=2u ng=2
xbpcp1 vbpc vbpc bpcm vdd sg13_lv_pmos w=21.3u l=0.25u ng=2
xbpcp2 bpcm vbpc vdd vdd sg13_lv_pmos w=6u l=1u

* fold-source replica for vbref
xrefp vbref vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xrefc vbref vbnc reff vss sg13_lv_nmos w=21.3u l=1u ng=2
xreff reff vbref vss vss sg13_lv_nmos w=9.8u l=2u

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
