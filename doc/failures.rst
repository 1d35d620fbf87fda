Design failures
===============

Each entry gives what failed, its cause and the fix, or says that the failure is still open. Every figure is from
the schematic, from signoff runs of the bench that the entry names at the corner given.

OTA gain over the output swing
------------------------------
The first cut reached 53 dB over the swing at tt and 45 dB at ff_hot, against 62 dB, and at ff, 85 C, 1.08 V its
gain fell to 41 dB (114 V/V at the ends of the swing) and SFDR to 64.8 dBc. The constant-gm reference ran 1.5
times its typical current at 85 C, and the fold node had no room left at 1.08 V. The reference resistor is now
rsil, whose rise with temperature offsets the mobility's fall, so the bias current spans 15.3 to 26.5 uA over the
corners. The NMOS cascode bias is a narrow diode that tracks the fold devices' vdsat, the PMOS cascode bias a
replica on rppd, and the OTA devices sit near weak inversion at L = 0.5 to 1 um.

Four attempts at 62 dB with the plain folded cascode followed (fold sources 480u/2u; the same with NMOS cascodes
320u/2u; branches at 150 uA; the kept design) and reached 46.7 to 56.7 dB over the corners and crossings. The
kit's low-voltage NMOS gives gm/gds of only 20 to 38 for L of 1 to 4 um at VDS of 0.2 to 0.4 V, so the NMOS side
set about 80 to 150 kohm at the output, which with 3.7 mS of input gm is 50 to 56 dB.

Both cascodes are now gain-boosted, and the row is met at every corner and crossing. The boosters' own failures
follow in the next three entries.

Noise of the first boosters
---------------------------
The first boosters were folded cascodes on both sides, 60 uA a booster on the NMOS side. They raised the gain over
the swing to 84 dB at ff, 85 C, 1.08 V, but the noise at tt, 85 C went from 105.4 to 116.4 uV and at ff, 85 C to
125.3 uV, against 120 uV (noise bench, OTA schematic, core and CMFB extracted). The NMOS boosters gave 43 uV. Their
input-referred noise reaches the output through the fold node's admittance, whose capacitance (about 2 pF) dominates
above 30 MHz, and the folded cascode adds its current sources' noise to its pair's. Raising the fold node by 40 mV to
lower the fold sources' output conductance changed nothing, which confirmed the capacitive path, and PMOS cascodes
on the input pair (gates at vss) took the booster share to 30 uV but the loop's phase margin from 81 to 73 degrees
and its common-mode margin to 53 degrees.

The NMOS boosters are now five-transistor amplifiers: a short PMOS pair (80u/0.25u, wells on vdd, so that the
0.47 V output fits under its sources), a mirror in strong inversion (16u/2u, gm/id 9) and a tail of 120 uA. The
NMOS cascodes went from l=1u to 0.5u, which halves the gate that the booster drives and the fold node, and raised
the loop's phase margin from 69 to 84 degrees. The booster share is 23 uV and the total 108.3 uV at tt, 85 C and
116.1 uV at ff, 85 C with the OTA schematic. Boosting also holds the fold node at high frequencies, so the fold node
no longer shunts part of the pair's, fold sources' and PMOS branches' noise currents: those groups rose from 41.2,
33.1 and 35.1 uV to 44.1, 35.9 and 32.6 uV. Doubling the boosters' current again gave 108.0 uV, so it was not kept.
With the OTA drawn and extracted, the clean-clone run of 55f1a5c gives 107.2 uV at tt, 85 C, so the target of
106 uV there is not reached, and 114.7 uV at ff, 85 C, within its target of 115 uV.

Booster outputs driven to ground in a full-scale hold
-----------------------------------------------------
Without a clamp, the settling error at the end of hold was 260 uV at tt. In every full-scale hold the pair steers
up to 700 uA into one fold node against 550 uA of fold source, so that side's NMOS cascode turns off and its fold
node rises from 0.2 to 0.59 V for about 15 ns. The booster drove the cascode gate from 0.47 V to 20 mV, and once
the slew ended the cascode stayed off until the gate came back, while the fold source pulled the fold node below
its operating point. A comparator clamp (a sense device on the gate against a 15 uA reference, and an injector
from vdd) now holds the gate about 0.1 V under its operating point. It trips about 2 ns after the gate starts to
fall, so the gate still dips briefly (the hold bench prints the largest excursion, boost_n_mv), and the gate is
back within about 20 ns of the start of the hold (hand probe of the hold bench at tt). At rest the injector is off, which otaop checks.

Wake bench operating point at ss_cold with the boosted OTA (open)
-----------------------------------------------------------------
The clean-clone run of 55f1a5c gave no wake figure at ss_cold: the operating point in power-down failed in gmin
stepping, source stepping and the transient fallback, with every node at NaN. tt, ff_hot and both hot low-supply
crossings converge (800.33 to 800.59 ns). Runs of that deck's operating point alone found the following. The deck
converges with the OTA's schematic in place of its extraction, with or without the boosters, and with the OTA of
the previous landing extracted. It fails with the extraction, merged or as Magic wrote it, and also with the
extraction's capacitors, dummies, junction areas or pre_layout flags taken out, so the cause lies in the drawn
devices' multiplier form against the schematic's fingers rather than in a connection (the device lists match
net for net). Nodesets at the schematic's power-down levels on every OTA node, node shunts of 10 Gohm, gmin of
1e-10 and 50 gmin and source steps did not help. With l=1u NMOS cascodes the schematic converged but the
extraction failed at ss_cold again and gave no ready at ss, 85 C, 1.08 V, so l=0.5u is kept and the row stands on
the pending list.

Model agreement at tt with the boosted OTA
------------------------------------------
With the boosted OTA the model's SFDR at tt first read 107.5 dBc against 112.6 dBc for the transistors (OTA
schematic). The fit of the core's switch took about 2 uV of numerical error in its held values for a dynamic
third-order term; at reltol 1e-5 the core's record has 0.13 uV of residual, the term is gone and the model gives
111.5 dBc. With the OTA extracted the transistors give 108.6 dBc, their third harmonic at -108.6 dBc, and the
model 112.1 dBc (clean-clone run of 55f1a5c), 3.4 dB apart against 3 dB. With the OTA schematic the transistors
showed no third harmonic above -114 dBc, so it comes with the drawn OTA, whose static curve the model takes from
the extraction too. The model's OTA is that curve with one settling time constant and a slew rate, so a third
harmonic of the settling in hold has no term in it. It was not traced further. After the CMFB was redrawn for the
power-down current (Power-down current drawn from vcm, below), the transistors' largest spur at tt is the fifth harmonic at -113.2 dBc,
with other bins within 1.1 dB of it, and the model gives 112.1 dBc, 1.2 dB apart (clean-clone run of ee2b60f), so
the goal is met. What removed the third harmonic was not traced; the redraw also cut ph1's coupling to vcmc from
6.2 to 0.7 fF.

Noise fit of the summing node with the boosters
-----------------------------------------------
The noise bench fits the AC current into the summing nodes at the sampling instant to Cs and Cp over 2 to 50 MHz.
With the boosters the fit's residual was 3% against 2%: the booster loop gives the OTA input a small conductance
that grows as the square of the frequency above about 20 MHz (0.13 uS at 3.4 MHz), while the capacitance itself is
flat within 0.1% from 0.2 to 30 MHz (0.758 pF at tt, 85 C). The fit now runs from 1 to 20 MHz.

PMOS cascode bias off by 0.14 V
-------------------------------
The PMOS cascode replica was drawn with 32 um fingers, for which the kit's model gives a much higher source-gate
voltage than for the OTA's 10 um fingers at the same current density. Every current mirror now keeps its fingers
at 8 to 10 um.

Output common mode 10 mV low
----------------------------
With the new bias the output common mode was 10 to 11 mV low at every corner, and SFDR at ff_hot fell to 74.4 dBc,
because the vbref replica carried the mirrors' errors in a different ratio from the fold sources. The replica's
fold device is now 18 um, which brings the common mode within 2 mV. The SFDR at ff_hot then moved to 76.7 dBc.
Its third harmonic moves from -99.7 to -73.5 dBc between small changes of the OTA, which suggests two terms of
opposite sign, so the hot rows have 6 to 7 dB of margin rather than more.

First samples after a wake-up
----------------------------
With 8 um preset switches the running OTA pushed the outputs up to 130 mV away from vcm while ready was low, and at
ss_cold the first hold flagged ready had its common mode 32 mV off. Two attempts followed, each with the wake bench
at all three corners:

1. Preset switches on the outputs 40 um wide. The outputs stay within 20 mV of vcm while ready is low, and ss_cold
   passes. At ff_hot the first two flagged holds are 188 uV and 111 uV from their final values, against 100 uV,
   with the output common mode 13.6 mV and 9.0 mV off.
2. The PMOS halves of those switches at L = 1 um, so that the NMOS and PMOS channel charges roughly cancel at the
   release. At ff_hot the first flagged hold is 168 uV off with the common mode 12.3 mV off, and the second one
   now passes.

The remaining error is a gain error that follows the output common mode. At ff_hot the fold sources carry about
530 uA, need 0.23 V, and leave the NMOS cascode little room at the low end of the swing, so the OTA's gain moves
with the common mode (see the first entry). After the release the common mode starts about 9 mV above its steady
value and the CMFB removes about 40% of that per cycle.

A probe of the wake bench at ff_hot then showed the cause of that start. When the preset was released, 500 ns after
pd fell, vbref was still 7 mV below its final value, so the CMFB capacitors held the wrong charge, and the 6.7 pF of
fold-source gates on vcmc multiplied that error about six times at the outputs (29 mV). Two further attempts
followed:

3. seq gained a second output, preset, released two counted edges before ready, and the refresh capacitors were
   doubled to 1.2 pF, so that each refresh removes more of the error. With ready on the fifth edge the first
   flagged hold at ff_hot was 99 uV off, too close to the limit.
4. The bias reaches 90% within 127 to 266 ns after the new reference (see the first entry). With ready back on the
   fourth counted edge and the preset released on the second, the first flagged hold is within 2.2 uV at
   ff_hot, 1.7 uV at ss_cold and 0.8 uV at tt, and wake_ns is 700.2, 700.6 and 700.3 ns (wake bench, extracted
   core with the first switch).

Bootstrap capacitor bottom plate below ground
---------------------------------------------
At turn-on of the bootstrapped switch the top plate dumped charge onto the gate while the bottom plate was not
yet held, and the bottom plate went to -0.40 V with its junctions conducting. An NMOS from the input to the bottom
plate on clk now holds it, and the lowest value is -0.02 V.

Floating bottom plate after the input switch opens
--------------------------------------------------
Once the input switch opens, the bottom plate carries little capacitance, and the switch's turn-off charge pulled
it down by about 0.35 V, taking the summing node below ground before the flip. A capacitor from ph1b onto each
bottom plate lifts it as ph1b rises. The sampled charge is unchanged, because the summing node already floats.
With 120 fF the summing node still reached -3 mV at ff_hot once the CMFB capacitors had grown, so it was 240 fF.
The switch that turns off in order (below) made them unnecessary, and they are gone.

Bootstrapped switch shorting its input at turn-off
--------------------------------------------------
In the first switch the gate of the top-plate PMOS was pulled only to vdd while the top plate sat at vin + vdd,
so that PMOS stayed on, and the bottom plate was grounded while the tracking device and the main switch still
conducted. At ff, -40 C, 1.32 V, as ph2 fell, the output fell from 0.865 V to 0.451 V while the next stage was
still sampling. The same crowbar kicked the input at the end of ph1, took the summing node below ground (against
which 240 fF kick capacitors had been added), and made the output common-mode spikes of every cycle. Now clkb
kicks the PMOS gate (pgate) up to the top plate through a 10 um square MIM, so that PMOS is off before the gate
falls, and the bottom plate is grounded only from a delayed clock (late), about 0.5 ns after clk falls. The kick
capacitors are gone, and the lowest summing-node voltage is still 35 mV or more (phases bench, schematic).

Four further failures were met on the way, each in the bench named:

1. At ff, -40 C, 1.32 V the switch never turned on (bootsw bench, gate stuck at 0.76 V), because pgate was pulled
   down through a path gated by the switch's own gate. xpgate_track now takes its gate from the top plate.
2. At ss_cold the input switch never turned on (phases bench), because the ph1b edge takes about 1 ns there and
   the 2 um pull-down of pgate lost to the kick. That path is now 4 um wide.
3. Settling read 126.9 uV at tt (hold bench), because an NMOS on clk could not pass inputs near vdd - Vt to pgate,
   and its subthreshold tail drew charge from the output through the hold. A transmission gate (xpgate_downp)
   brought it to 29.8 uV.
4. SFDR read 75.8 dBc at tt with a held gain of 0.972 (sfdr bench), because the falling gate coupled charge into
   the next stage's floating plates and took the far plate to -0.28 to -0.36 V, where its ph2a switch leaks. A
   7 um square MIM from late onto the output (xlift) gives that charge back. The sfdr bench now prints held_gain,
   the held tone over the source tone, so that such a loss shows.

At ss_cold the operating point of the sfdr bench failed until pmid got a dc level, from a 0.15/5 um bleed.

Next stage's far plate below ground
-----------------------------------
The benches' next stage had its far plates grounded through an NMOS on ph2a. Just after ph2a fell they went to
-0.36 to -0.47 V, that NMOS conducted with its source below ground, and the next stage lost 2.4% (tt) to 3.6%
(ff_hot) of its held amplitude. The far plates now go to a 0.3 V reference, as in the MDAC that will follow.

Output common mode and settling with 100 fF CMFB capacitors
-----------------------------------------------------------
With Cc = Cr = 100 fF the hold bench gave 27 mV of output common-mode error at ss_cold and a slow tail of 500 uV
at ff_hot. The fold-source gates put about 2.5 pF on vcmc, which divides the CM loop gain by about 25, so the CM
loop settled over several holds, and the CMFB switch charge on the small capacitors left a static error. At ff_hot
the slow common mode moved the differential output through the OTA's gain. Cc and Cr are now 600 fF.

Noise estimate dominated by the open summing-node switch
--------------------------------------------------------
The first noise run read 248 uV. In a static hold the summing node floats for ever, so the channel noise of the
open S_bp and the gate current noise of the input pair integrate on it, with a spectrum falling as 1/f^2 from
10 Hz. In the circuit S_bp resets the node every cycle, so such a current integrates over one 47 ns hold at most.
The noise bench now holds each summing node at its dc level through a noiseless 20 kohm, whose time constant with
the 2.6 pF node is that hold. That path follows the output with the capacitors' feedback factor (0.78, from the
input pair's gate capacitance at the operating point), so that the OTA noise below a few MHz keeps the noise gain
of the hold. The loop bench keeps its own dc path through a large inductor instead.

Advance measured at the wrong node
----------------------------------
The phases bench first read the ph1a net at the top level, and a core with its phases swapped still showed a
lead, because the net keeps its name. It now reads the gate of each S_bp device. A swap of ph1 with ph1a alone,
leaving the complements in place, still leaves a lead of 0.1 to 0.35 ns, because the bootstrapped input switch
turns off on the rising complement.

Operating point of the whole circuit
------------------------------------
At ss_cold the operating point of the whole circuit failed after gmin and source stepping, because the
bootstrap and summing nodes float at dc. A 1 Tohm shunt from every node to ground (the ngspice option rshunt) now
lets gmin stepping converge. Its time constant on the summing node is seconds.

Feedback factor of the noise bench
----------------------------------
The noise bench took the hold feedback factor as 0.78, from the input pair's gate capacitance at the operating
point and an estimated 40 fF of wiring. It now measures it as the summing node's response to the output at
100 MHz, with the output driven in series with the OTA. That reads 0.648 at tt on the schematic and 0.619 on the
extracted core (the noise bench at tt, 27 C), because the input pair's gate-drain capacitance is multiplied by the
swing of the fold node and the core's summing-node routes add 76 fF a side. The noise row still holds, since the
figure is read across the next stage's capacitors and does not use the factor except for its dc path.

Advance unreadable on the extracted core
----------------------------------------
The phases bench read the gate of each summing-node switch at the device. An extracted netlist renumbers its
devices, and the gate net is the core's ph1a port, so on the extracted core the bench gave no figure, and a bench
that read the top-level ph1a net no longer caught the core's ph1 and ph1a swapped (+0.56 ns instead of a negative
lead). The core now drives both switches from one local buffer (sbpg). The bench reads that net inside the core,
and the swap reads -0.53 ns at tt on the extracted core. The buffer also gives both sides one sampling edge.

Floating switch gates in the static benches
-------------------------------------------
The noise and loop benches bias the bootstrapped gates through resistors to nets named inside the core. On the
extracted core those nets are named xinp_gate and so on, and the resistors landed on new, empty nodes. The gates
floated and the switches were open, yet the operating point still passed its checks (phase margin 81.5 instead
of 83.4 degrees, noise 110.2 instead of 108.6 uV at tt). The benches now use the extracted names, and each gives
no figure unless both bottom plates sit within 1 mV of the outputs in hold.

Layout of the core
------------------
The first drawings failed DRC and LVS twice. A TopMetal1 connector of the output load ran along the gap between
two MIM units (MIM.e), and is now centred on a unit row. A via of the dummy ring's vss tie landed on the input
switch's input track and shorted vss to inp and inn, and the Metal2 ties had no via2 at the buses. The tie now
sits at a free height, with via2 and via3 stacked there.

Settling at ss, 85 C, 1.08 V
----------------------------
The crossing runs found the settling row missed at ss, 85 C, 1.08 V with the capacitors at wcs: 355.7 uV against
100 uV, on the extracted core (329.9 uV again at commit f2e165f, hold bench, ``--corner ss_cold --at temp=85``).
Every other crossing settled within 72 uV. A probe of that hold shows the outputs slewing for about 22 ns, the
rising side on the 100 uA PMOS branch while the output common mode dips by 80 mV, and then a linear time constant of
4.1 ns, twice the plan's 1.9 ns at ss_cold, so the error at the end of the 47 ns hold was still 0.33 mV.

Fix: the branches carry 150 uA, as the plan has them, with the PMOS sources and cascodes and the NMOS cascodes
widened by 1.5 and the fold sources to 280u, so that every device keeps its current density, vdsat and bias
replica. The same hold bench gives 47.9 uV at that crossing. SFDR at ff, 85 C, 1.08 V is 79.9 dBc (81.9 before)
and at ss, 85 C, 1.08 V 87.3 dBc (72.5 before); noise at tt and 85 C rises from 109.1 to 114.5 uV (noise bench,
.noise estimate), and the active power by 0.12 mW. The third of the plain folded-cascode attempts on the OTA
gain above was the same OTA, run on the schematic core of that time, where it gave 73.5 dBc at ff, 85 C, 1.08 V;
it was not kept then because it did not raise the gain.

Power-down current of the new switch
------------------------------------
The clean-clone CI run of the new bootstrapped switch read 37.5 uA of power-down current at ff_hot, against 5 uA.
A bleed device from pmid to the bottom plate, added to give pmid a dc level for the operating point at ss_cold,
formed a path from the top plate through xpgate_up and xpgate_track to the grounded bottom plate, 5 uA in each of
the seven switches of the bench. pmid already follows pgate through xpgate_track while the switch is off, and
without the bleed the sfdr, hold and wake operating points at ss_cold converge by gmin stepping. The bleed is gone,
and the power bench reads 2.9 uA at ff_hot (schematic run of the core).

Operating point of the wake bench at ss_cold
--------------------------------------------
With the drawn core and the new switch, the wake bench's operating point at ss_cold (everything in power-down)
failed in gmin stepping, source stepping and the transient fallback, with trouble at node inp, and the clean-clone
CI run gave no wake figure there. The node shunt of the ngspice options is now 100 Gohm instead of 1 Tohm, and
dynamic gmin stepping converges. Its time constant on the 2.6 pF summing node is 0.26 s, so it moves a 1 us hold
by about 1 uV.

Power-on reset stalls the simulator after its release
-----------------------------------------------------
In the first cut the gates of the delay stack were at vss. After the release the latch pulled ramp above the
stack's inner nodes, which then conducted backwards, and ngspice stopped with 'timestep too small' in power-cycle
runs of the cell alone (outside signoff) at ff, 85 C and ff, -40 C, 1.32 V. The stack's gates now follow the
inverted trigger output, so the stack turns off at the release. The same runs then pass at tt, ss_cold, ff_hot and
both crossings, the hold times of the por bench move by less than 0.03 us, and the settled current at ff_hot
falls from 16.2 to 12.8 nA.

Power-down current of the routed sequencer
------------------------------------------
The first clean-clone CI run with seq from the stock flow read 6.33 uA of power-down current at ff_hot, against
5 uA (2.97 uA with the synthesised netlist before). The clock keeps running in power-down, and the flow's clock
tree put eleven sg13g2_buf_4 cells on clk, eight of them ahead of the counter's clock gate, so they switch at
10 MHz. The tree is now built from sg13g2_buf_1, and the power bench at ff_hot reads 4.47 uA (schematic blocks
with the extracted core, routed seq). Timing still closes with 24.0 ns of setup and 0.097 ns of hold slack at
the fast corner.

Return path of pgate off in mid-range at ss_cold
------------------------------------------------
The clean-clone CI run of 642665d read 79.5 dBc of SFDR at ss_cold (whole circuit) and 79.2 dBc for the core
alone, against 99.1 dBc at tt. The transmission gate that returns pgate to the bottom plate while the switch is
on (xpgate_down, xpgate_downp) stopped conducting in mid-range: its NMOS half has its gate at 1.08 V, and its
PMOS half sat in the top-plate well at vin + 1.08 V, about 1 V of reverse body bias. Its resistance rose from
1.8 kohm at 0.4 V to 76 kohm at 0.55 V (1 uA, ss_cold), pgate lagged the input and caught up in bursts drawn
from the input, an error in a fixed window of the input whatever the amplitude. xpgate_downp now has an n-well of
its own on pmid, which keeps it above the bottom plate when the kick lifts pmid above vdd at turn-off. The path
stays under 11.5 kohm over 0.35 to 0.85 V at ss_cold. The bootsw bench now prints pgate_lag_mv, the largest
lag of pgate behind the input while on, over a full-scale tone: 82.8 mV before and 12.7 mV after at ss_cold
(3.2 and 2.1 mV at tt, 1.2 and 1.0 mV at ff_hot), with on-resistance and kick unchanged and the largest
gate-source voltage 1.499 V (ff_hot). SFDR at ss_cold is now 100.2 dBc (whole circuit, extracted core) and
99.5 dBc for the core alone.

One-sided kick of the output reset
----------------------------------
The output reset was one bootstrapped switch from outp to outn, so only outn carried the 73.5 fF lift capacitor,
and it sat off the array's axis: extracted, outp had 98.9 fF and outn 90.4 fF of wiring, with 5.0 and 0.7 fF to
ph1. When it opened, outp fell 23 mV and outn 10 mV, a differential step of 12 to 15 mV at the start of every hold
(hold bench, tt). The reset is now two switches from a mid node rmid, one onto each output, mirrored about the
array's axis below the bottom lines; outp and outn share one bottom line's height. Extracted, outp has 95.58 fF
and outn 95.54 fF, each with 5.76 fF to ph1. Before ph2 rises the outputs now differ by less than 0.9 mV, and
both step by about -25 mV of common mode (-18 mV before), which the hold corrects. Settling at tt reads 12.2 uV
(18.6 uV before).

Wake-up on the short path through the synchroniser
--------------------------------------------------
The wake bench released pd only 0.2 ns after a rising clock edge, which the synchroniser takes on the second edge
after it. Released 0.2 ns before the edge, it is taken on the first, and the CMFB preset ended 300 ns after the
release instead of 400 ns. At ss_cold the first hold flagged ready then had its output common mode 27.8 mV from
vcm, and at ss, 85 C, 1.08 V 56.4 mV and then 30.4 mV, after the common mode jumped 176 mV at the preset release
(wake bench, extracted core, before this change). The later release still passed there with 700.6 ns.

A transient of the bias, OTA, CMFB and clock generator alone, with the preset held, shows the cause. In preset,
vcmc is tied to vbref, so the vbref replica's 20 uA charges the fold-source gates and the CMFB capacitors from
ground. At ss, 85 C, 1.08 V vbref was still 66 mV low 300 ns after the release and 9.1 mV low after 400 ns,
although vbp was within 3.2 mV and 1.1 mV. The CMFB keeps the charge that it holds at the release, and the fold
gates on vcmc multiply that error about six times at the outputs. The same transient with the preset released at
300 ns gave a jump of 187 mV.

Fix: the replica carries twice the reference (xrefp, xrefc and xreff twice as wide, so vbref is unchanged), and
seq releases the preset on the third counted edge and raises ready on the fifth, so the CMFB still runs freely for
two periods before the first flagged sample. On the short path the preset now ends 400 ns after the release, when
vbref is within 0.6 mV at ss, 85 C, 1.08 V, 0.3 mV at ss_cold and 0.1 mV or less at tt, ff_hot and ff, 85 C,
1.08 V (the same transient). The wake bench now runs both releases, and wake_ns is the later one.

The wake bench now gives, for the release after and before the edge, 800.33 and 701.73 ns at tt, 800.59 and
701.99 ns at ss_cold, 800.19 and 701.59 ns at ff_hot, 800.59 and 701.99 ns at ss, 85 C, 1.08 V and 800.33 and
701.73 ns at ff, 85 C, 1.08 V (schematic blocks, extracted core, routed seq). On both paths at every corner the
first hold flagged ready and the three after it are within 2.5 uV of their final values and within 6.0 mV of vcm
in common mode. Each run of the bench simulates 2.05 and 1.95 us, against 3.5 us before.

Power-down current of the sequencer's clock tree
------------------------------------------------
With the tree built from sg13g2_buf_1 the power bench still read 4.47 uA at ff_hot, against an aim of 3 uA. The
flow's clock tree synthesis built two trees on clk: one to the clock gate and one to the two synchroniser flops,
with three delay buffers to balance the two. Nine buffers, ahead of the gate, switched at 10 MHz in power-down.
The flow now builds a tree on the gated clock alone (``-clk_nets gated_clk``), so clk drives only the two
synchroniser flops and the clock pin of the gate. The power bench at ff_hot reads 3.07 uA (schematic blocks,
extracted core, routed seq), and timing closes with 24.0 ns of setup and 0.098 ns of hold slack at the fast
corner. The power bench now averages whole input periods from 1.2 to 1.8 us and the power-down current from
2.8 to 3.6 us. In a longer run at ff_hot the current from 4 to 5 us differed from the shorter window by 1 nA.
The active power at tt is 1.079 mW, 0.023 mW more than before for the vbref replica.

Operating point of the wake bench with the gated tree
-----------------------------------------------------
With the new routed netlist of seq, the wake bench's operating point at ss_cold failed in gmin stepping, source
stepping and the transient fallback, with every node of seq at NaN. The previous netlist still converged by
dynamic gmin stepping, and neither a clock buffer in front of seq nor 20 gmin steps helped. A nodeset of the
cleared flops of seq, of preset and of ready is now given as a first guess, and dynamic gmin stepping converges.

Noise with the whole summing node counted (review case L1)
-----------------------------------------------------------
The noise bench added 2kT/Cs for the sampling, but S_bp freezes the charge of the whole summing node, Cs and Cp,
so the sampled term is 2kT(Cs + Cp)/Cs^2 (two sides, input-referred). The bench now measures both capacitances at
its own operating point with ph1 high and S_bp open, the state at the sampling instant: benches/noise.py fits
i = jw (Cp vx + Cs (vx - vb)) to the ac currents into the summing nodes in one pass that drives the nodes and one
that drives the inputs, so the gate overlap and Miller capacitance of the input pair, the S_bp junction, the wiring
and the coupling of xp to xn count, of whichever netlist runs. It also adds up ngspice's integrated noise of every
generator by device group, so the log gives the OTA term's budget. On the landed design it reads Cs 2.009 pF and Cp
1.003 pF a side, a sampled term of 85.9 uV and a total of 124.7 uV at tt, 85 C against 120 uV (114.5 uV before).
New rows hold the noise at ss and at ff, 85 C; at ff the capacitors are at bcs (Cs 1.81 pF), 8% more noise.

The static benches (noise, loop) biased the bootstrapped gates only by their extracted names (xinp_gate), so on the
schematic core the switches' gates floated: the loop bench gave no figure and the noise bench read 117.0 instead of
115.6 uV at tt, 85 C (old bench). They now bias the schematic's names (xinp.gate) too.

Attempts, all on the extracted core of the landed layout with its output load replaced by the schematic's Cn (a
design netlist that was not committed), with the corrected bench. Noise is noise_uv at tt 27 C / tt 85 C
/ ss 85 C / ff 85 C in uV; settling is settle_uv of the hold bench at ss, 85 C, 1.08 V (47.6 uV on the landed
design), the worst crossing; OTA current is tail plus both branches (700 uA landed, 0.84 mW):

1. Landed design (tail 400u, branches 150u, pair 320u/0.35u, Cn 2 pF): 114.3 / 124.7 / 117.0 / 134.4. The OTA term
   is 90.4 uV at tt, 85 C: input pair 52.3, fold sources 47.5, PMOS sources and cascodes 53.3, NMOS cascodes 11.5,
   switches 13.9 uV. Of the OTA term 26 uV is flicker (20 uV the input pair's) and a third of the rest the
   induced gate noise of the large devices.
2. The plan's estimate, Cn 8 pF at the landed currents with the pair at 256u/0.25u (Cp 0.67 pF): 94.7 / 103.5 /
   97.5 / 110.8, but settling 3543 uV (315 uV at tt, 85 C). The outputs slew for about 20 ns on the 150u branch
   into the fourfold load, and the linear time constant grows from 2.7 to 6.2 ns.
3. Cn 10 pF, the same OTA: 92.6 / 101.1 / 95.3 / 108.3, settling 8123 uV (994 uV at tt, 85 C).
4. Cn 14 pF, tail 600u, pair 320u/0.25u: 90.5 / 98.9 / 92.8 / 106.3, the only attempt under 100 uV at tt, 85 C,
   with settling 11343 uV (680 uV at tt, 4947 uV at ss_cold, 91 uV at ff_hot).
5. Cn 3 pF, tail 600u, pair 320u/0.25u (900 uA): 104.1 / 113.7 / 106.9 / 122.2, over 120 uV at ff, 85 C.
6. Cn 5 pF, tail 800u, branches 200u, pair 320u/0.25u (1200 uA): 100.5 / 109.7 / 102.9 / 118.0, settling 3.3 uV.
7. As 6 with Cn 7 pF: 97.2 / 106.0 / 99.4 / 114.1, settling 28.2 uV.
8. As 7 with tail 600u (1000 uA): 97.7 / 106.6 / 100.1 / 114.6, settling 136.9 uV (291.2 uV with Cn 8 pF).
9. As 7 with tail 700u (1100 uA) and Cn 6 pF: 98.9 / 107.9 / 101.3 / 116.1, settling 21.5 uV.
10. Kept: as 7 with tail 700u, Cn 7 x 1 pF a side: 97.4 / 106.3 / 99.7 / 114.3, settling 58.8 uV (2.3 uV at tt,
    5.6 uV at ss_cold, 2.4 uV at ff_hot). The sampled term is 83.7 uV (Cp 0.85 pF), the OTA term 65.4 uV: pair
    41.7, fold sources 33.6, PMOS sources and cascodes 35.5, NMOS cascodes 7.5, switches 8.5 uV. Hold gain 0.9926
    to 0.9955, output CM within 4.6 mV, phase margin 83.1 to 84.7 degrees, CM phase margin 63.4 to 72.3 degrees,
    SFDR 81.3 dBc at ff, 85 C, 1.08 V (79.9 before) and 85.3 dBc at ss, 85 C, 1.08 V (87.3 before), advance 1.24
    ns and summing-node minimum 73 mV or more, OTA swing gain 48.6 to 52.2 dB (0.4 dB less).

The target of 100 uV at tt, 85 C is still open (106.3 uV). The sampled term alone is 75 uV with no Cp and 84 uV
with this pair, so the OTA term would have to fall from 65.4 to about 55 uV, 0.7 times its power. That term falls
with the load, but at the worst crossing the load can only grow with the branch current, on which the rising
output slews, and with the pair's gm, on which the hold settles (attempts 2, 3, 4 and 8). Its thermal part then
falls as one over the added current, a pair wide enough for the gm adds to Cp, which raises the sampled term and
lowers the feedback factor, and the flicker part (26 uV) stays. Attempt 7 against the kept design shows how little
current alone buys: 100 uA more gave 0.2 uV less. The PMOS sources can not go to a lower gm/ID for less noise,
since source and cascode share 0.28 V above the 0.8 V output at 1.08 V. 100 uV within about 1.6 mW needs an OTA with
fewer noisy current sources per signal path, or a smaller sampled term than 2.0 pF of Cs allows.

The kept OTA went into the drawn core with Cn as eight 875 fF units a side (7.0 pF), so that the load keeps the
2 x 4 block of the layout. On that extracted core the noise bench gives 97.4 uV at tt, 27 C, 106.2 uV at tt, 85 C
and 114.3 uV at ff, 85 C (Cp 0.85 pF at tt), and the hold bench 5.3 uV of settling at ss_cold and 61.9 uV at ss,
85 C, 1.08 V.

Layout build stopped by a second build
--------------------------------------
A build of the core in a second clone, started while another build of the same machine was drawing, stopped in the
kit's pcell library with 'No such file or directory: /tmp/via_stack_code_pre.py'. The library writes a preprocessed
module under a fixed name in the temporary folder and deletes it after the import, so two builds at once delete
each other's file. Each pcell process of layout/sha_core.py now gets a temporary folder inside its own build folder.
The drawing is unchanged (the same 27359 polygons and area).

Wake-up at ss, 85 C, 1.08 V with the redesigned OTA
---------------------------------------------------
The wake-up fix (vbref replica at twice the reference, preset released on the third counted edge) met both release
paths at ss, 85 C, 1.08 V with the earlier OTA (800.6 ns). With the OTA redesigned for noise, the clean-clone run of
b7e35d0 gave no figure there: released 1 ns before a rising edge, the first hold flagged ready (800.9 ns) had its
common mode 33.1 mV from vcm against 20 mV. tt, ss_cold and ff_hot still passed on both paths (800.2 to 800.6 ns).

A probe of the bias nodes in that run's deck (short path only, ss, 85 C, 1.08 V) showed that the replica was not
the cause. The bias core itself had not settled when the preset was released, 410 ns after pd: vbp reached its
final 0.70 V only at 520 ns, the PMOS cascode bias vbpc was 0.67 V against 0.53 V and vbref 0.235 V against 0.283 V.
The common mode jumped 240 mV at the release, and the CMFB's refresh halves such an error each period, so four
periods later it was still 33 mV. The core sat for 250 ns with vbn at 0.21 V: the start-up's 0.15u/10u pull-up
let xsun, at that vbn, pull sup down to where the injection carried about 2 uA into the 10 pF that the PMOS
sources put on vbp. With the larger PMOS sources of the redesigned OTA, that start took longer than the preset.

Fix: a stronger pull-up (0.5u/1.5u) and xsun as a 0.4 copy of the core's diode (8u/2u, the same length), so that
the injection stays on until vbn is near its final value, and a 4u injection device. In the same probe the bias
settles 275 ns after the release and the common mode moves 6 mV at the preset release. Four other sizings were
run first: a 4u and a 16u injection with the old pull-up (no faster; sup fell to 0.51 and 0.42 V), a 0.5u/1u
pull-up with a 4u/0.5u xsun (fast, but at ss_cold sup stayed 370 mV above vbn and the startup bench's copy of the
reference rose from 15.3 to 16.0 uA) and a
0.5u/2u pull-up with a 6u/2u xsun (fast, 43 mV of margin at ss, -40 C, 1.32 V). The startup bench prints the
margin as injection_off_mv (298, 354 and 260 mV at tt, ss_cold and ff_hot, 170 mV at ff_wcs, the least of the
crossings in doc/crossings_blocks.rst's run).

The wake bench then gives (`signoff sim signoff/sha.toml wake power startup`, extracted core, before the clean-clone
run) 800.33, 800.59 and 800.19 ns at tt, ss_cold and ff_hot, and 800.59 ns at ss, 85 C, 1.08 V and 800.33 ns at
ff, 85 C, 1.08 V, the short path 701.6 to 702.0 ns. The common mode at the first hold flagged ready is within
6.4 mV of vcm on both paths at the three corners and the two crossings of the wake rows (0.8 mV at ss, 85 C,
1.08 V); the wake bench was not run at the other crossings. The pull-up adds 12 uW of
active power at tt (1.555 mW) and 0.06 uA of leakage in power-down at ff_hot (3.48 uA).

OTA layout: tracks of the split pair
------------------------------------
The first OTA layout drew the tail halves and the input pair as separate rows, so each had a tail track of its own
and the metal4 tail strap found none to land on. The tail halves and the pair are now groups of one row that share
its tracks. The ABBA and BAAB rows then split inp into pieces, because a track joined only neighbouring units, and
in BAAB the inp track covered the middle two units alone. A track now extends the last open run of its net and slot,
and inp, inn, fa and fb run over the whole pair group. A first version of that fix spread the tracks in every row,
which would have shorted fa to fb over the fold and cascode rows; it was found by reading the script before the
extraction, and the spreading now applies to the pair rows only. With the fault patch reverted but the layout not
rebuilt, the faults check took the faulted GDS as its baseline, so layout/ota.py must run again after a revert.

CMFB layout: capacitor top plates and symmetry
----------------------------------------------
The refresh array failed DRC (TM1.b, eight places) and its top plates were open in LVS. The top-plate tabs started
0.13 um inside the unit edge, as in the core, but the 14.14 um cmim PCell's TopMetal1 stops 0.14 um inside its MIM
edge (the 10 um unit's overhangs it by 0.04 um), so every tab that left to the right kept a 0.01 um slit. The tabs
now start at the unit's centre. Part of rbn was separate because the right rb bus stopped short of the upper bar;
both rb buses now run to the far bar. The first clean extraction was not symmetric (outp 24.6 and outn 23.0 fF to
vss, rap 41.1 and ran 39.2 fF), because both rows had their bottom-plate lines below them and only one side's far
line ran beside the vss ring. The lines now sit between each row and the ring, so the two sides swap under a half
turn and each pair agrees within 0.1 fF.

Extracted OTA three times slower to simulate
--------------------------------------------
Magic extracts every finger as a device, so the drawn OTA came out as 736 transistors against 11 in the schematic.
The hold bench at tt took 223 s with that netlist against 80 s with the schematic OTA, which would have put the sfdr
bench past its 60-minute limit. The benches of signoff/sha.toml now simulate Magic's netlists with the parallel
fingers of each device joined by layout/merge.py into one instance with a multiplier and the average junction
areas, every capacitor kept. A first version joined them as ng fingers: the kit's model with ng gave 0.12 dB more
OTA gain at 10 MHz and 1.5 degrees less phase lag at 100 MHz than the same fingers apart, and the hold gain at tt
moved from 0.99407 to 0.99466. With a multiplier the OTA's ac response matches the fingers to every printed digit,
and the hold bench at tt gives gain 0.99407 against 0.99407 and cm 2.48 against 2.47 mV, in 50 s with the core
joined as well (hand runs of that bench's deck, schematic CMFB). signoff/ota.toml, signoff/cmfb.toml and
signoff/sha_core.toml keep Magic's own netlists.

Outputs railed at ss_cold after the OTA and CMFB were drawn
-----------------------------------------------------------
The first clean-clone run with the OTA and the CMFB extracted failed the hold and phases benches at ss_cold: gain
0.043, output common mode 587 mV off and the summing node at -339 mV. At ss_cold the operating point of these
benches converges only through ngspice's transient fallback, and with preset tied low from the start nothing set
the charge on the CMFB's capacitors, so this time the fallback left vcmc at 1.09 V and the outputs at the rail,
where the common-mode loop has no gain to recover. The sfdr bench at the same corner happened to start well
(101.3 dBc). In the product seq holds preset high after power-up, so the hold, sfdr and phases benches now do the
same for the first clock period: the operating point then has the outputs at vcm and vcmc at vbref through the
preset switches. A hand run of that failed deck with the preset (ss_cold) gives gain 0.9955, settling 6.7 uV,
cm 2.72 mV, and sum_min 71.9 mV in the phases deck. The model's step deck (model/step.sp, at tt only, where the
operating point converges) still ties preset low.

OTA layout with the boosters: the bus channel
---------------------------------------------
The boosters sit beside the core and meet it at a channel of vertical metal4 buses. The first drawing took the
core's tracks and the boosters' tracks into that channel on metal3 from both sides. Where a booster row stood
level with a core row, a track from one side crossed the columns at which a track from the other side ended, and
the script's own spacing check stopped at eight places (pa against the PMOS booster's vss and gna against the
NMOS booster's fa, among others). The core's tracks now end at the five inner columns (vdd, vss, vbp, pa or fa,
gpa or gna) and the boosters' own nets at the four outer ones. Each booster joins the nets that it shares with the
core through a metal5 link from one of its straps. The first links stopped at the centres of the straps they land
on, which left their via4 arrays without the metal5 end enclosure (M5.c1, 40 places). They now cover both arrays.

OTA layout with the boosters: coupling of the twin nets
-------------------------------------------------------
With the fold sources, the NMOS cascodes and the PMOS sources and cascodes drawn ABBA over BAAB like the input
pair, the twin nets of each pair run side by side in the two slots of a half over whole rows. The first extraction
had 87 fF between fa and fb and 83 fF between pa and pb (Magic's capacitors summed per net). The two slots of a
half now keep 0.9 um apart, which gives 61 and 57 fF. fa and fb then differed by 0.97 fF, because the two rows of
a band see different neighbours above and below, and the lower NMOS cascode row's outer slot faced the fold
sources' gate track with fa. Of the 16 ways to start each of the four bands with its a side or its b side on top,
starting the NMOS cascodes with the b side gave the smallest differences, 0.59 fF at most (pa against pb), and is
kept.

Power-on reset stalls ngspice at ss, -40 C, 1.08 V, bcs
-------------------------------------------------------
At ss, -40 C, 1.08 V with the resistors and capacitors at bcs (crossing ss_bcs) the por bench stopped with
'timestep too small' at the release on the 50 us ramp, with 'trouble with node xporslow.d1', the delay stack's
first inner node. That node was not the cause. ngspice names the first node in its list that fails the
convergence test, and d1 is the cell's first node; with the stack's lines in reverse order the stalls named ramp
instead. A probe compiled with OpenVAF, a Verilog-A device that prints the cell's node voltages at every Newton
iteration, showed the step where the Schmitt trigger flips. sch swung by 0.08 V and sn by 0.07 V for 100
iterations, while no node of the stack, ramp included, moved by more than 0.3 mV. The last iterates ran to hundreds
of volts, the next attempt started from them with NaN at every node, and every smaller step failed the same way.
sch had only the few fF of the gates on it, so past the trip point the trigger flipped in 2 ns or less, within one
step of the slowly rising ramp. The problem was not limited to this crossing. In runs of the bench deck at the 17
corners and crossings, 27 of 32 releases had a step that ran out of Newton iterations, and 3 of 357 runs with the
two ramps shifted by up to 1 us (the 50 us ramp) and 70 ns (the 1 ns ramp) stopped (ss_bcs, fs_hot and tt).

A 97 fF MIM capacitor (8 by 8 um) from sch to vdd now makes the flip take 13 to 54 ns. It goes to vdd so that sch
follows vdd on the 1 ns ramp. To vss, it would turn the latch on at power-up. In the same runs, all 357 finish, no
step at the 34 releases runs out of iterations, and none takes more than 11. The releases come 0.1 to 0.7 us
later: 2.6 to 39.7 us over the corners and crossings (doc/crossings_por.rst). The current once settled is unchanged.
Two other changes left the stalls in place. With 20 to 100 fF on each inner node of the stack, 1 to 2 of 119 runs
still stopped. With the gates of the first seven stack devices at vss, 57 of 119 stopped. Some of those stopped at
the trigger's flip and others in iterations on the stack's inner nodes. The stack's inner nodes still swing to
-14 V on the 1 ns ramp and up to 0.93 V above vdd at the release, because the quasi-static model puts the channel
charge of the 10 um devices on nodes of a fraction of a fF. They caused none of the stalls of the present cell.

Power-down current drawn from vcm
---------------------------------
The power bench averaged the current from vdd alone and read 4.51 uA at ff_hot in the clean-clone run of 55f1a5c.
In power-down the CMFB's preset switches held the outputs at vcm, and from each output the OTA's NMOS cascode
(320u/0.5u) and fold source (440u/1u) leaked about 3 uA to ground with their gates near 0 V, so vcm supplied
5.8 uA more (operating point of the schematic at ff_hot, clock stopped: 3.44 uA from vdd). Long devices leak most
in this kit, because the halo implants raise the threshold of short ones: 40 um at L = 1 um leaks 1.5 uA at ff,
85 C with 0.6 V across it, and at L = 0.13 um 0.16 uA.

The output preset switches are now open while pd is high and close at its release, 1u/0.13u pull-downs hold the
outputs at ground in power-down, and the power bench counts the current from vdd and from vcm, with the clock
running, stopped low and stopped high. Three sizings of the preset switches' NMOS halves were run (the same
operating point): one 40u/1u device a side let vcm supply 2.75 uA, stacks of two 40u/0.5u 1.1 uA, and stacks of
two 40u/0.25u, which are kept, 0.28 uA, at 0.78 kohm at ss_cold against 0.35 kohm. The power bench then read
4.88 uA at ff_hot with the clock running. The bias core's four K devices (80u/2u) leak 0.8 uA from vbp, which
is pulled to vdd in power-down. A 40u/0.13u switch on their drains, open in power-down, removed 0.7 uA, but with
it the OTA bench's operating point at ss_cold failed in gmin and source stepping, and the transient fallback left
the common-mode loop's 1 F hold capacitor at 0 V, so the bench gave no figure (clean-clone run of eaa7e69).
Whether stepping converged turned on the switch's size (it did at 40u/1u and failed at 20u/0.5u), so the switch was
not kept. The longer switch row of the redrawn CMFB ran ph1's track beside vcmc for 8.4 fF, and cmfb_alone read
6.3 mV at ff_hot against 4.1 mV. vcmc's track now runs between two static ones (0.66 fF to ph1), and the CMFB
alone reads 3.8 mV at worst (ss_cold).

In the clean-clone run of ee2b60f the power bench reads 4.88 uA at ff_hot with the clock running and 4.23 and
4.14 uA with it stopped low and high, 0.28 uA of it from vcm, against 5 uA. The whole circuit's worst output
common-mode error at the end of hold went from 3.07 mV (ff_hot, clean-clone run of 55f1a5c) to 4.96 mV (ss_cold),
against 20 mV; the cause of that shift was not traced.

Wake bench started in a power-up
--------------------------------
With the outputs grounded in power-down, the clean-clone run of 849b7ef gave no wake figure at ss, 85 C, 1.08 V
(ready never rose) or at ff, 85 C, 1.08 V (both releases gave the same record). At both crossings the operating
point in power-down failed in gmin and source stepping, and ngspice's transient fallback ramps the supply, so the
por cell came out of it holding seq cleared (ramp at 0.61 V at ss, 85 C), and seq ran from the fall of por rather
than from the pd release. The wake and power benches now hold seq's por input low, as long
after power-up, and the por cell runs in the circuit with its output on its wire load. A nodeset of the released
cell mended the first crossing but not the second, where the fallback ran again.
