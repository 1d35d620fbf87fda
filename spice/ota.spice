.subckt ota vdd vss inp inn outp outn vbp vbpc vbnc vcmc

* Currents for the 7 pF load a side (noise, review case L1): the rising output slews on the branch
* current and the hold settles on the input pair's gm, so both grew with the load. 700u and 200u
* branches settle a full-scale step within 59 uV at ss, 85 C, 1.08 V (hold bench, against 100 uV).

* tail, 700u, thirty-five copies of the 20u reference
xtail tail vbp vdd vdd sg13_lv_pmos w=2240u l=0.5u ng=224

* input pair, 350u at gm/id 17.5, l=0.25u, wells on the tail
* Its gates are most of the summing node's cp, which adds kT cp / cs^2 to the sampled noise and lowers
* the hold feedback factor: 320u/0.25u shows 0.60 pF at its operating point (by ac, drain and source
* at ac ground, gate overlap included, 85 C) against 0.77 pF for the 320u/0.35u at 200u before. A
* shorter pair has more flicker noise, which the 10 Hz edge of the band counts (about six times at
* 140u/0.13u); this one's is 22 uV of the 65 uV ota term at tt, 85 C.
xinp fa inp tail tail sg13_lv_pmos w=320u l=0.25u ng=32
xinn fb inn tail tail sg13_lv_pmos w=320u l=0.25u ng=32

* fold sources, 550u at gm/id 17 (13 at ff, 85 C)
* l=1u keeps vdsat near 0.16 V at 85 C and the gate area that the cmfb capacitors drive small
xfolda fa vcmc vss vss sg13_lv_nmos w=440u l=1u ng=44
xfoldb fb vcmc vss vss sg13_lv_nmos w=440u l=1u ng=44

* nmos cascodes, 200u at gm/id 20
* l=1u because the source capacitance of a longer device brings the fold pole near the loop crossover
xcasna outn vbnc fa vss sg13_lv_nmos w=320u l=1u ng=32
xcasnb outp vbnc fb vss sg13_lv_nmos w=320u l=1u ng=32

* pmos cascodes, 200u at gm/id 21
xcaspa outn vbpc pa vdd sg13_lv_pmos w=640u l=0.5u ng=64
xcaspb outp vbpc pb vdd sg13_lv_pmos w=640u l=0.5u ng=64

* pmos sources, 200u at gm/id 20, ten copies of the reference
* The rising output slews on this current into the load: 200u for 7 pF a side keeps the slew rate of
* the 150u for 2 pF before, which had left 0.33 mV at the end of hold at 100u (ss, 85 C, 1.08 V).
* source and cascode share 0.28 V above the 0.8 V output at 1.08 V, so both sit near weak inversion,
* and their noise (a third of the ota term) can not fall by a lower gm/id
xsrca pa vbp vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xsrcb pb vbp vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64

.ends ota
