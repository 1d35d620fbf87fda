.subckt ota vdd vss inp inn outp outn vbp vbpc vbnc vcmc

* tail, 400u
xtail tail vbp vdd vdd sg13_lv_pmos w=640u l=1u ng=64

* input pair, gm/id 19 at l=0.35u, wells on the tail
xinp fa inp tail tail sg13_lv_pmos w=320u l=0.35u ng=32
xinn fb inn tail tail sg13_lv_pmos w=320u l=0.35u ng=32

* fold sources, gm/id 11 at l=2u
xfolda fa vcmc vss vss sg13_lv_nmos w=160u l=2u ng=16
xfoldb fb vcmc vss vss sg13_lv_nmos w=160u l=2u ng=16

* nmos cascodes, gm/id 19 at l=1u
xcasna outn vbnc fa vss sg13_lv_nmos w=160u l=1u ng=16
xcasnb outp vbnc fb vss sg13_lv_nmos w=160u l=1u ng=16

* pmos cascodes, gm/id 18 at l=0.25u
xcaspa outn vbpc pa vdd sg13_lv_pmos w=160u l=0.25u ng=16
xcaspb outp vbpc pb vdd sg13_lv_pmos w=160u l=0.25u ng=16

* pmos sources, gm/id 14 at l=1u
xsrca pa vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=24
xsrcb pb vbp vdd vdd sg13_lv_pmos w=240u l=1u ng=24

.ends ota
