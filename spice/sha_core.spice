.subckt sha_core vdd vss inp inn xp xn outp outn vsum ph1 ph1b ph1a ph1ab ph2 ph2b

* input switches
xinp vdd vss inp bpp ph1 ph1b bootsw
xinn vdd vss inn bpn ph1 ph1b bootsw

* sampling capacitors, 8 x 250 fF a side
xcsp1 xp bpp cap_cmim w=12.86u l=12.86u
xcsp2 xp bpp cap_cmim w=12.86u l=12.86u
xcsp3 xp bpp cap_cmim w=12.86u l=12.86u
xcsp4 xp bpp cap_cmim w=12.86u l=12.86u
xcsp5 xp bpp cap_cmim w=12.86u l=12.86u
xcsp6 xp bpp cap_cmim w=12.86u l=12.86u
xcsp7 xp bpp cap_cmim w=12.86u l=12.86u
xcsp8 xp bpp cap_cmim w=12.86u l=12.86u
xcsn1 xn bpn cap_cmim w=12.86u l=12.86u
xcsn2 xn bpn cap_cmim w=12.86u l=12.86u
xcsn3 xn bpn cap_cmim w=12.86u l=12.86u
xcsn4 xn bpn cap_cmim w=12.86u l=12.86u
xcsn5 xn bpn cap_cmim w=12.86u l=12.86u
xcsn6 xn bpn cap_cmim w=12.86u l=12.86u
xcsn7 xn bpn cap_cmim w=12.86u l=12.86u
xcsn8 xn bpn cap_cmim w=12.86u l=12.86u

* summing-node switch driver
* One local buffer drives both switches, so the two sides sample at the same instant whatever the
* routing of ph1a. ph1ab is not used. sbpg is about 100 fF, which the 4 um nmos discharges in 50 ps.
xsbd1p sbpgb ph1a vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbd1n sbpgb ph1a vss vss sg13_lv_nmos w=1u l=0.13u
xsbd2p sbpg sbpgb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsbd2n sbpg sbpgb vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* summing-node switches
* vsum is fixed, so a plain nmos suffices and its charge injection does not track the signal.
xbpp xp sbpg vsum vss sg13_lv_nmos w=20u l=0.13u ng=4
xbpn xn sbpg vsum vss sg13_lv_nmos w=20u l=0.13u ng=4

* feedback switches, driven from the ota side
xfbp vdd vss outp bpp ph2 ph2b bootsw
xfbn vdd vss outn bpn ph2 ph2b bootsw

* output reset
* Two switches from rmid, one onto each output, so outp and outn carry the same load, and the reset
* opening gives them the same step (common mode, about -25 mV at tt) and no differential one. Each
* output sees the out side of a switch, with its xlift capacitor. rmid floats in hold, near ground and not
* at the common mode: as ph1 falls, xdischarge grounds each switch's bottom plate while its gate is still
* falling, and xtrack takes rmid down with it. Through the holds it reads 18 to 30 mV at tt and -14 to
* -1 mV at ss_cold (hold bench), and each ph1 charges its 57 fF of wiring and the in-side junctions back
* from the outputs, which is small beside their 14 pF: held at 0.6 V through every hold by an ideal
* switch (hold bench), rmid raised the common mode 10 ns into ph1 by 0.2 mV at tt and 0.6 mV at
* ss_cold, against a dip of about 40 mV as ph1 starts, and left gain, settling and common mode at the
* end of hold as they were (within 1 uV and 0.05 mV). So rmid has no tie to vcm, which would need a port.
xrstp vdd vss rmid outp ph1 ph1b bootsw
xrstn vdd vss rmid outn ph1 ph1b bootsw

* output load, 8 x 875 fF a side (7.0 pF), drawn as CN_COLUMNS x CN_ROWS units of CN_UNIT um in layout/sha_core.py
* The ota's hold noise falls with the load that it settles into: 7 pF rather than 2 pF takes the ota term
* from 90 to about 65 uV at tt, 85 C (noise bench), for a larger tail and branches in the ota.
xcnp1 outp vss cap_cmim w=24.1u l=24.1u
xcnp2 outp vss cap_cmim w=24.1u l=24.1u
xcnp3 outp vss cap_cmim w=24.1u l=24.1u
xcnp4 outp vss cap_cmim w=24.1u l=24.1u
xcnp5 outp vss cap_cmim w=24.1u l=24.1u
xcnp6 outp vss cap_cmim w=24.1u l=24.1u
xcnp7 outp vss cap_cmim w=24.1u l=24.1u
xcnp8 outp vss cap_cmim w=24.1u l=24.1u
xcnn1 outn vss cap_cmim w=24.1u l=24.1u
xcnn2 outn vss cap_cmim w=24.1u l=24.1u
xcnn3 outn vss cap_cmim w=24.1u l=24.1u
xcnn4 outn vss cap_cmim w=24.1u l=24.1u
xcnn5 outn vss cap_cmim w=24.1u l=24.1u
xcnn6 outn vss cap_cmim w=24.1u l=24.1u
xcnn7 outn vss cap_cmim w=24.1u l=24.1u
xcnn8 outn vss cap_cmim w=24.1u l=24.1u

* dummy ring around the sampling array
xdummy1 vss vss cap_cmim w=12.86u l=12.86u
xdummy2 vss vss cap_cmim w=12.86u l=12.86u
xdummy3 vss vss cap_cmim w=12.86u l=12.86u
xdummy4 vss vss cap_cmim w=12.86u l=12.86u
xdummy5 vss vss cap_cmim w=12.86u l=12.86u
xdummy6 vss vss cap_cmim w=12.86u l=12.86u
xdummy7 vss vss cap_cmim w=12.86u l=12.86u
xdummy8 vss vss cap_cmim w=12.86u l=12.86u
xdummy9 vss vss cap_cmim w=12.86u l=12.86u
xdummy10 vss vss cap_cmim w=12.86u l=12.86u
xdummy11 vss vss cap_cmim w=12.86u l=12.86u
xdummy12 vss vss cap_cmim w=12.86u l=12.86u
xdummy13 vss vss cap_cmim w=12.86u l=12.86u
xdummy14 vss vss cap_cmim w=12.86u l=12.86u
xdummy15 vss vss cap_cmim w=12.86u l=12.86u
xdummy16 vss vss cap_cmim w=12.86u l=12.86u
xdummy17 vss vss cap_cmim w=12.86u l=12.86u
xdummy18 vss vss cap_cmim w=12.86u l=12.86u
xdummy19 vss vss cap_cmim w=12.86u l=12.86u
xdummy20 vss vss cap_cmim w=12.86u l=12.86u

.ends sha_core
