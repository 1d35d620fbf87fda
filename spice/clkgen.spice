.subckt clkgen vdd vss clk pd ph1 ph1b ph1a ph1ab ph2 ph2b ph2a ph2ab
* widths and lengths in um, delays from design/delay.py at tt unless a corner is named

* pd gate, cn = not clk while running
* pd sits at the rail end of every pmos stack, so a running clock in power-down only moves an inner stack node
xpin_pd in_stack pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xpin_clk cn clk in_stack vdd sg13_lv_pmos w=2u l=0.13u
xnin_clk cn clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xnin_pd cn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc c cn vdd vdd sg13_lv_pmos w=1u l=0.13u
xnc c cn vss vss sg13_lv_nmos w=0.5u l=0.13u

* phase 1 latch, s1 = nor(cn, s2d, pd)
xp1_pd s1_stack1 pd vdd vdd sg13_lv_pmos w=3u l=0.13u
xp1_cn s1_stack2 cn s1_stack1 vdd sg13_lv_pmos w=3u l=0.13u
xp1_fb s1 s2d s1_stack2 vdd sg13_lv_pmos w=3u l=0.13u
xn1_cn s1 cn vss vss sg13_lv_nmos w=1u l=0.13u
xn1_fb s1 s2d vss vss sg13_lv_nmos w=1u l=0.13u
xn1_pd s1 pd vss vss sg13_lv_nmos w=1u l=0.13u

* phase 2 latch, s2 = nor(c, s1d)
xp2_c s2_stack c vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2_fb s2 s1d s2_stack vdd sg13_lv_pmos w=2u l=0.13u
xn2_c s2 c vss vss sg13_lv_nmos w=1u l=0.13u
xn2_fb s2 s1d vss vss sg13_lv_nmos w=1u l=0.13u

* advance delay, phase 1
* long channels keep the advance flat over the corners
* 0.5/2 l=1 into 20 fF: tphl 397 ps tt, 424 ps ss_cold, 397 ps ff_hot
* the first stage is stretched to l=1.2 to bring the tt advance to about 1.2 ns
xp1_d1 s1m s1 vdd vdd sg13_lv_pmos w=2u l=1.2u
xn1_d1 s1m s1 vss vss sg13_lv_nmos w=0.5u l=1.2u
xp1_d2 s1d s1m vdd vdd sg13_lv_pmos w=2u l=1u
xn1_d2 s1d s1m vss vss sg13_lv_nmos w=0.5u l=1u

* advance delay, phase 2
xp2_d1 s2m s2 vdd vdd sg13_lv_pmos w=2u l=1.2u
xn2_d1 s2m s2 vss vss sg13_lv_nmos w=0.5u l=1.2u
xp2_d2 s2d s2m vdd vdd sg13_lv_pmos w=2u l=1u
xn2_d2 s2d s2m vss vss sg13_lv_nmos w=0.5u l=1u

* phase 1 decode
* s1x sees the 5/10 driver gate through the pass gate (cin 23.9 fF at 4/8, 35.9 fF at 6/12)
xp1_x s1x s1d vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1_x s1x s1d vss vss sg13_lv_nmos w=2u l=0.13u
xp1_a1 s1ax s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1_a2 s1ax s1d vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1_a1 s1ax s1d s1a_stack vss sg13_lv_nmos w=2u l=0.13u
xn1_a2 s1a_stack s1 vss vss sg13_lv_nmos w=2u l=0.13u

* ph1 and ph1b
* the always-on pass gate stands in for one inverter delay, so both edges of the pair arrive together
* pre-drivers 1/2 into 20 to 50 fF: 94 to 143 ps
xp1_tg g1 vss s1x vdd sg13_lv_pmos w=2u l=0.13u
xn1_tg g1 vdd s1x vss sg13_lv_nmos w=1u l=0.13u
xp1_b g1b s1x vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1_b g1b s1x vss vss sg13_lv_nmos w=1u l=0.13u
* 300 fF: 4/8 tf 215 tr 273 ps, 6/12 tf 149 tr 193 ps
xp1_out ph1 g1 vdd vdd sg13_lv_pmos w=10u l=0.13u
xn1_out ph1 g1 vss vss sg13_lv_nmos w=5u l=0.13u
xp1_outb ph1b g1b vdd vdd sg13_lv_pmos w=10u l=0.13u
xn1_outb ph1b g1b vss vss sg13_lv_nmos w=5u l=0.13u

* ph1a and ph1ab
* pre-drivers 0.5/1 into 10 to 20 fF: 97 to 131 ps
xp1a_tg g1a vss s1ax vdd sg13_lv_pmos w=1u l=0.13u
xn1a_tg g1a vdd s1ax vss sg13_lv_nmos w=0.5u l=0.13u
xp1a_b g1ab s1ax vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1a_b g1ab s1ax vss vss sg13_lv_nmos w=0.5u l=0.13u
* 100 fF: 2/4 tf 160 tr 190 ps
xp1a_out ph1a g1a vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1a_out ph1a g1a vss vss sg13_lv_nmos w=2u l=0.13u
xp1a_outb ph1ab g1ab vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1a_outb ph1ab g1ab vss vss sg13_lv_nmos w=2u l=0.13u

* phase 2 decode
xp2_x s2x s2d vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2_x s2x s2d vss vss sg13_lv_nmos w=2u l=0.13u
xp2_a1 s2ax s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2_a2 s2ax s2d vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2_a1 s2ax s2d s2a_stack vss sg13_lv_nmos w=2u l=0.13u
xn2_a2 s2a_stack s2 vss vss sg13_lv_nmos w=2u l=0.13u

* ph2 and ph2b
xp2_tg g2 vss s2x vdd sg13_lv_pmos w=2u l=0.13u
xn2_tg g2 vdd s2x vss sg13_lv_nmos w=1u l=0.13u
xp2_b g2b s2x vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2_b g2b s2x vss vss sg13_lv_nmos w=1u l=0.13u
* 400 fF: 6/12 tf 189 tr 247 ps, 8/16 tf 147 tr 199 ps
xp2_out ph2 g2 vdd vdd sg13_lv_pmos w=14u l=0.13u
xn2_out ph2 g2 vss vss sg13_lv_nmos w=7u l=0.13u
xp2_outb ph2b g2b vdd vdd sg13_lv_pmos w=14u l=0.13u
xn2_outb ph2b g2b vss vss sg13_lv_nmos w=7u l=0.13u

* ph2a and ph2ab
xp2a_tg g2a vss s2ax vdd sg13_lv_pmos w=1u l=0.13u
xn2a_tg g2a vdd s2ax vss sg13_lv_nmos w=0.5u l=0.13u
xp2a_b g2ab s2ax vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2a_b g2ab s2ax vss vss sg13_lv_nmos w=0.5u l=0.13u
* 150 fF: 2/4 tf 226 tr 270 ps, 4/8 tf 123 tr 153 ps
xp2a_out ph2a g2a vdd vdd sg13_lv_pmos w=5u l=0.13u
xn2a_out ph2a g2a vss vss sg13_lv_nmos w=2.5u l=0.13u
xp2a_outb ph2ab g2ab vdd vdd sg13_lv_pmos w=5u l=0.13u
xn2a_outb ph2ab g2ab vss vss sg13_lv_nmos w=2.5u l=0.13u

.ends clkgen
