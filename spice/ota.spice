.subckt ota vdd vss inp inn outp outn vbp vbpc vbnc vcmc

* tail, 400u, twenty copies of the 20u reference
xtail tail vbp vdd vdd sg13_lv_pmos w=1280u l=0.5u ng=128

* input pair, gm/id 19 at l=0.35u, wells on the tail
xinp fa inp tail tail sg13_lv_pmos w=320u l=0.35u ng=32
xinn fb inn tail tail sg13_lv_pmos w=320u l=0.35u ng=32

* fold sources, 350u at gm/id 17 (13 at ff, 85 C)
* l=1u keeps vdsat near 0.16 V at 85 C and the gate area that the cmfb capacitors drive small
xfolda fa vcmc vss vss sg13_lv_nmos w=280u l=1u ng=28
xfoldb fb vcmc vss vss sg13_lv_nmos w=280u l=1u ng=28

* nmos cascodes, 150u at gm/id 20
* l=1u because the source capacitance of a longer device brings the fold pole near the loop crossover
xcasna outn vbnc fa vss sg13_lv_nmos w=240u l=1u ng=24
xcasnb outp vbnc fb vss sg13_lv_nmos w=240u l=1u ng=24

* pmos cascodes, 150u at gm/id 21
xcaspa outn vbpc pa vdd sg13_lv_pmos w=480u l=0.5u ng=48
xcaspb outp vbpc pb vdd sg13_lv_pmos w=480u l=0.5u ng=48

* pmos sources, 150u at gm/id 20, 7.5 copies of the reference
* 150u rather than 100u: the rising output slews on this current; 100u left 0.33 mV at the end of hold
* at ss, 85 C, 1.08 V
* source and cascode share 0.28 V above the 0.8 V output at 1.08 V, so both sit near weak inversion
xsrca pa vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48
xsrcb pb vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48

.ends ota
