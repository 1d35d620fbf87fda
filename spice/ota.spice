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

* nmos cascodes, 200u at gm/id 24, gates from the boosters
* l=0.5u halves the gate that the booster drives and the fold node's capacitance against l=1u; the
* booster gives back the gain, and the loop's phase margin rose from 69 to 84 degrees at tt
xcasna outn gna fa vss sg13_lv_nmos w=320u l=0.5u ng=32
xcasnb outp gnb fb vss sg13_lv_nmos w=320u l=0.5u ng=32

* pmos cascodes, 200u at gm/id 21, gates from the boosters
xcaspa outn gpa pa vdd sg13_lv_pmos w=640u l=0.5u ng=64
xcaspb outp gpb pb vdd sg13_lv_pmos w=640u l=0.5u ng=64

* pmos sources, 200u at gm/id 20, ten copies of the reference
* The rising output slews on this current into the load: 200u for 7 pF a side keeps the slew rate of
* the 150u for 2 pF before, which had left 0.33 mV at the end of hold at 100u (ss, 85 C, 1.08 V).
* Source and cascode share 0.28 V above the 0.8 V output at 1.08 V, which is about the sum of their
* vdsat at 85 C, so at the top of the swing one of them sits within 10 mV of triode there and the
* booster holds the gain.
xsrca pa vbp vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64
xsrcb pb vbp vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64

* booster bias, 10u
* l=4u for the nmos current sources of the pmos boosters, whose noise reaches pa
xbnbp vbnb vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xbnbn vbnb vbnb vss vss sg13_lv_nmos w=32u l=4u ng=2

* booster references, 10u each
* Each is a replica of its cascode at the same current density, so the boosters hold fa and pa where
* vbnc and vbpc held them before and the headroom split of the bias block stays.
xrefnf vdd vbnc vrefn vss sg13_lv_nmos w=16u l=1u ng=2
xrefns vrefn vbnb vss vss sg13_lv_nmos w=32u l=4u ng=2
xrefps vrefp vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xrefpf vss vbpc vrefp vdd sg13_lv_pmos w=32u l=0.5u ng=4

* nmos cascode boosters, 120u each
* The input sits near 0.2 V, so a pmos pair, and the output near 0.47 V fits under the pair's sources
* with their wells on vdd. 1.1 mS into about 1 pF of gate puts the unity gain near 180 MHz. Its noise reaches the output through the fold node's capacitance, so the
* pair is short (0.25u) and the mirror long and in strong inversion; a folded cascode booster gave
* 43 uV against 23 uV at tt, 85 C. The output cannot rise more than about 0.1 V above its operating
* point before the pair leaves saturation.
xbntaila bnta vbp vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48
xbnina gna fa bnta vdd sg13_lv_pmos w=80u l=0.25u ng=8
xbnrefa bnma vrefn bnta vdd sg13_lv_pmos w=80u l=0.25u ng=8
xbnmoa gna bnma vss vss sg13_lv_nmos w=16u l=2u ng=2
xbnmda bnma bnma vss vss sg13_lv_nmos w=16u l=2u ng=2

xbntailb bntb vbp vdd vdd sg13_lv_pmos w=384u l=0.5u ng=48
xbninb gnb fb bntb vdd sg13_lv_pmos w=80u l=0.25u ng=8
xbnrefb bnmb vrefn bntb vdd sg13_lv_pmos w=80u l=0.25u ng=8
xbnmob gnb bnmb vss vss sg13_lv_nmos w=16u l=2u ng=2
xbnmdb bnmb bnmb vss vss sg13_lv_nmos w=16u l=2u ng=2

* nmos booster clamps, 15u each
* In a full-scale hold the pair steers up to 700u into one fold node against 550u of fold source, that
* cascode turns off and its fold node rises by 0.4 V, and the booster drives the gate towards ground.
* Once the gate falls below the sense device's threshold (about 0.1 V under its operating point) the
* comparator node rises and the injector holds the gate there, so it recovers in a few ns after the
* slew. At rest the sense device pulls the comparator node to ground and the injector is off, so it
* loads the booster output with nothing.
xbnsensea bnka gna vss vss sg13_lv_nmos w=4u l=1u ng=1
xbnkrefa bnka vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
xbninjecta vdd bnka gna vss sg13_lv_nmos w=4u l=0.5u ng=1

xbnsenseb bnkb gnb vss vss sg13_lv_nmos w=4u l=1u ng=1
xbnkrefb bnkb vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
xbninjectb vdd bnkb gnb vss sg13_lv_nmos w=4u l=0.5u ng=1

* pmos cascode boosters, 140u each
* The input sits near vdd, where the pair of a five-transistor booster would leave saturation at
* ss_cold, so an nmos-input folded cascode. 1 mS into the 2 pF of the cascode gate puts its unity gain
* near 80 MHz, above the hold loop's closed-loop bandwidth. The pmos cascodes never turn off in a hold,
* so these outputs move about 60 mV and need no clamp.
xbptaila bpta vbnb vss vss sg13_lv_nmos w=288u l=4u ng=18
xbpina bpoa pa bpta vss sg13_lv_nmos w=36u l=0.5u ng=6
xbprefa bpda vrefp bpta vss sg13_lv_nmos w=36u l=0.5u ng=6
xbpsoa bpoa vbp vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28
xbpsda bpda vbp vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28
xbpcoa gpa vbpc bpoa vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbpcda bpma vbpc bpda vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbpmoa gpa bpma vss vss sg13_lv_nmos w=12u l=1u ng=2
xbpmda bpma bpma vss vss sg13_lv_nmos w=12u l=1u ng=2

xbptailb bptb vbnb vss vss sg13_lv_nmos w=288u l=4u ng=18
xbpinb bpob pb bptb vss sg13_lv_nmos w=36u l=0.5u ng=6
xbprefb bpdb vrefp bptb vss sg13_lv_nmos w=36u l=0.5u ng=6
xbpsob bpob vbp vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28
xbpsdb bpdb vbp vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28
xbpcob gpb vbpc bpob vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbpcdb bpmb vbpc bpdb vdd sg13_lv_pmos w=64u l=0.5u ng=8
xbpmob gpb bpmb vss vss sg13_lv_nmos w=12u l=1u ng=2
xbpmdb bpmb bpmb vss vss sg13_lv_nmos w=12u l=1u ng=2

.ends ota
