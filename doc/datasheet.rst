SHA front-end track-and-hold
============================

The sha IP is a fully differential flip-around track-and-hold for IHP SG13G2 that runs at 10 MS/s. It is the
low-noise front end of a 12-bit pipeline ADC in an image-sensor readout, and its input-referred noise is at most
120 uV rms, so its own SNR sits near 67 dB while pixel noise dominates the readout. It is built from the kit's
1.2 V core devices and works from 1.08 to 1.32 V and -40 to 85 C.

Each side samples its input on 2.0 pF of cap_cmim through a bootstrapped NMOS switch, with the top plate held at
vsum (0.3 V) by the summing-node switch S_bp. S_bp opens on the advanced phase ph1a, before the input switch opens
on ph1, so the sample instant and its charge injection do not depend on the signal. In hold the bottom plates are
flipped onto the outputs of a folded-cascode OTA with PMOS input and gain-boosted cascodes, through the
bootstrapped feedback switches, and the held output equals the sampled input with a gain of one. A
switched-capacitor CMFB sets the output common mode to vcm. The IP powers down between frames, and a sequencer flags the first settled sample after a
power-down release or a power-up.

Block diagram
-------------

::

  inp ──[S_in, boot, ph1]──┬── Cs ──┬── xp ──┐   ┌────────────┐
                           └──[S_fb, boot, ph2]──┼───┤- folded    ├── outp ─┬─ Cn ─┬─ next stage (ph2, ph2a)
                                   [S_bp, ph1a] to vsum │  cascode   │        │
  inn ── mirror of the above ─────────────── xn ─┴───┤+ OTA       ├── outn ─┴─ [S_rst, boot, ph1]
                                                      └──┬──────┬──┘
  clk ─► clkgen ─► ph1 ph1a ph2 ph2a    vcm, preset ─► SC CMFB   bias ─► vbp vbpc vbnc vbref vsum
  pd, por ─► seq (logic) ─► preset, ready                          ▲ pd
  vdd ─► por cell ─► por

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - sha_core
     - bootstrapped input, feedback and reset switches, S_bp and its driver, 2 x 8 units of 250 fF in a
       common-centroid array with a dummy ring, Cn of 7.0 pF a side (drawn)
   * - ota
     - folded cascode with PMOS input, 700 uA tail, 200 uA branches, a gain booster on each cascode (the NMOS
       cascodes' with an output clamp), 74.9 dB over the output swing at tt (drawn)
   * - cmfb
     - switched-capacitor CMFB, Cc = 600 fF, Cr = 1.2 pF, preset while preset is high, outputs at ground in
       power-down (drawn)
   * - bias
     - constant-gm reference with start-up and power-down, cascode biases, vbref replica, vsum divider
   * - clkgen
     - non-overlapping phases ph1, ph1a, ph2, ph2a and their complements, held static in power-down
   * - por
     - power-on reset with no static current
   * - seq
     - pd synchroniser and settle count, SystemVerilog placed and routed in the kit's standard cells

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - range
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground, shared with the logic
   * - inp, inn
     - input
     - 0.6 V common mode, 0.8 Vpp differential
     - differential input, driven from 100 ohm or less
   * - outp, outn
     - output
     - 0.4 to 0.8 V each
     - held output, valid at the end of each hold; 0 V while pd is high
   * - clk
     - input
     - 0 to vdd, 10 MHz, 50% duty
     - sampling clock, high is sampling
   * - vcm
     - input
     - 0.6 V
     - common-mode reference of the CMFB; in power-down it supplies 0.28 uA at ff_hot (power bench, clean-clone
       run of ee2b60f)
   * - pd
     - input
     - 0 to vdd
     - power-down, active high, asynchronous
   * - ready
     - output
     - 0 to vdd
     - high while the held samples are valid
   * - ph2, ph2b, ph2a
     - output
     - 0 to vdd
     - the next stage's sampling phase, its complement and its advanced phase

preset and por are internal nets between the analog part and seq.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - sample rate
     - 10 MS/s, one sample per clock period
   * - input
     - 0.8 Vpp differential full scale, 0.6 V common mode, 100 ohm source per side
   * - load
     - the next stage's sampling network per side: a bootstrapped switch on ph2 into 2.0 pF whose far plate goes
       to a 0.3 V reference through an NMOS switch on ph2a
   * - supply ramp at power-up
     - 0 to vdd in 1 ns to 50 us (see Power-up)

Timing
------

Clock high is the sampling phase (ph1) and clock low is hold (ph2). On the falling clock edge ph1a falls first and
opens S_bp, which is the sample instant. ph1 follows about 1.2 ns later and opens the input switches, and ph2 and
ph2a rise after a non-overlap of about 1 ns and close the feedback switches. On the rising edge ph2a falls first,
ph2 follows, and ph1 and ph1a rise after the same non-overlap. ph2a is the next stage's advanced phase, so the next
stage takes its sample at the fall of ph2a, about 47 ns after the start of hold. The output must be settled by then.
The lead of ph1a over ph1 is given in the performance table (advance).

Power-down and wake-up
----------------------

While pd is high every current source is off, the clock generator is held static with all signal switches open,
ready is low, the outputs are pulled to ground and the CMFB is preset, with its refresh capacitors held across vcm
and vbref. The outputs sit at ground because the OTA's output stacks would leak several uA from vcm at the fast
corner and 85 C. pd clears seq asynchronously, so ready falls at once whether or not the clock runs, and a clock
that stops in power-down does no harm.

When pd falls, the bias starts, the phases run at once and the CMFB's preset switches take the outputs to vcm. seq
passes the release through a two-flip-flop synchroniser and then counts rising clock edges. preset falls on the
third counted edge, so the CMFB runs freely for two periods before the first flagged sample, and ready rises on
the fifth counted edge. With the synchroniser that is the seventh rising clock edge after the release, 600 to
700 ns after it. The preset is held
until the bias has settled on the shorter path through the synchroniser, because the CMFB keeps the charge that
it holds at the release. The sample taken in the period that ready starts is the first valid one, and it is held
by the end of that period. A pd pulse shorter than a clock period restarts the count.

Power-up
--------

The por cell holds seq cleared while the supply comes up, because the flops of seq start in any state and pd
may be low at power-up. por is high from the start of the ramp until 2.6 to 40 us after vdd has reached 1.08 V
(over the corners and the crossings of process, supply and temperature, on the schematic), for supply ramps
from 0 to vdd in 1 ns to 50 us. seq clears on por as on pd, so ready is low and the CMFB preset throughout, and the wake-up sequence above starts
when por falls, as after a pd release. The cell draws leakage alone once released (12.8 nA at ff_hot, on the
schematic).

On a ramp slower than 50 us, por can fall before vdd reaches 1.08 V (at about 0.97 V for a 100 us ramp at ff,
-40 C). Hold pd high until the supply is in range on such ramps. After the supply has been at 0 V for 1 us, a new
ramp gives a new por. A dip that stays above 0.3 V leaves por low, and a dip to 0.1 V for 10 us gives a new por at
every corner but ss_cold. Hold pd high through such dips.

Over-range
----------

An input up to 10% beyond full scale (+-0.44 V differential) is held at its value, with each output about 0.22 V
from vcm and so outside the 0.4 to 0.8 V range. The sample that follows settles as any other (row
overrange_recovery in the performance table).

Performance
-----------

The table holds the figures of the clean-clone run of commit ee2b60f (``bash .ci/run``, which runs ``signoff
run`` on signoff/sha.toml at every corner and on fixed-seed mismatch samples). Worst is the worst figure over the
corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C with the resistors and capacitors at wcs, ff_hot at
1.32 V and 85 C at bcs), and where names the corner that gave it. The benches of the whole circuit simulate the
drawn core, OTA and CMFB from their extracted layouts (capacitance only) and the other analog blocks from their
schematics, with estimated wire loads on the top-level routes. Noise is an estimate, because ngspice has no
periodic noise analysis: 2kT(Cs + Cp)/Cs² for the charge that S_bp freezes on the whole summing node, with Cs and
Cp measured by AC at the sampling instant, plus the OTA's hold-phase noise from .noise.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - unit
     - where
     - status
     - source
   * - Hold gain, typical corner
     - at least 0.99, at most 1.01
     - 0.99967
     - V/V
     - tt
     - met
     - extracted core, OTA and CMFB
   * - Hold gain
     - at least 0.99, at most 1.01
     - 0.99952
     - V/V
     - ff_hot
     - met
     - extracted core, OTA and CMFB
   * - SFDR at 4.609 MHz full scale, typical corner
     - at least 70
     - 113.25
     - dBc
     - tt
     - met
     - extracted core, OTA and CMFB
   * - SFDR at 4.609 MHz full scale
     - at least 70
     - 100.11
     - dBc
     - ss_cold
     - met
     - extracted core, OTA and CMFB
   * - SFDR at 4.609 MHz full scale, mismatch samples
     - at least 70
     - 110.72
     - dBc
     - tt sample 1
     - met
     - extracted core, OTA and CMFB
   * - SFDR stretch target
     - at least 76
     - 100.11
     - dBc
     - ss_cold
     - met (stretch)
     - extracted core, OTA and CMFB
   * - Settling error at the end of hold
     - at most 100
     - 3.7
     - uV
     - ss_cold
     - met
     - extracted core, OTA and CMFB
   * - Input-referred noise (estimate: 2kT/C plus hold-phase .noise)
     - at most 120
     - 107.24
     - uV
     - tt temp=85
     - met
     - extracted core, OTA and CMFB
   * - Phase margin of the hold feedback loop
     - at least 55
     - 81.616
     - deg
     - ff_hot
     - met
     - extracted core, OTA and CMFB
   * - Phase margin of the common-mode feedback loop
     - at least 45
     - 61.79
     - deg
     - ff_hot
     - met
     - extracted core, OTA and CMFB
   * - Output common-mode error from 0.6 V
     - at most 20
     - 4.9634
     - mV
     - ss_cold
     - met
     - extracted core, OTA and CMFB
   * - Output common-mode error from 0.6 V, mismatch samples
     - at most 20
     - 4.0117
     - mV
     - tt sample 5
     - met
     - extracted core, OTA and CMFB
   * - Input-referred offset, sigma over mismatch samples (reported only)
     - no limit
     - 0.59184
     - mV
     - tt, sigma of 8 samples
     - measured (stretch)
     - por schematic
   * - Lead of the advanced phase over the input-switch phase
     - at least 0
     - 1.2763
     - ns
     - ff_hot
     - met
     - extracted core, OTA and CMFB
   * - Power-down release to first settled sample
     - at most 1000
     - 800.33
     - ns
     - tt (ff_hot 800.19; no figure at ss_cold)
     - open (pending)
     - extracted core, OTA and CMFB
   * - Active power
     - at most 3
     - 2.2386
     - mW
     - tt
     - met
     - extracted core, OTA and CMFB
   * - Power-down current (vdd and vcm)
     - at most 5
     - 4.877
     - uA
     - ff_hot
     - met
     - extracted core, OTA and CMFB
   * - Bias current after a slow supply ramp over that after a power-down release
     - at least 0.95, at most 1.05
     - 1
     - A/A
     - tt
     - met
     - bias schematic
   * - Model SFDR at 4.609 MHz full scale, typical corner
     - at least 70
     - 112.08
     - dBc
     - tt
     - met
     - model, fitted on the extracted core, OTA and CMFB
   * - Failed checks of the sequencer bench
     - at most 0
     - 0
     - 
     - tt
     - met
     - 0
   * - Checks made by the sequencer bench
     - at least 1
     - 2692
     - 
     - tt
     - met
     - 2692
   * - Output bits unknown after reset in Icarus
     - at most 0
     - 0
     - 
     - tt
     - met
     - 0
   * - Routing and DRC violations of the sequencer layout
     - at most 0
     - 0
     - 
     - tt
     - met
     - 0
   * - Setup slack, slow corner, 5% derate
     - at least 0
     - 23.987
     - ns
     - tt
     - met
     - routed seq (stock flow)
   * - Hold slack, slow corner, 5% derate
     - at least 0
     - 0.3826
     - ns
     - tt
     - met
     - routed seq (stock flow)
   * - Setup slack, fast corner, 5% derate
     - at least 0
     - 24.602
     - ns
     - tt
     - met
     - routed seq (stock flow)
   * - Hold slack, fast corner, 5% derate
     - at least 0
     - 0.0979
     - ns
     - tt
     - met
     - routed seq (stock flow)
   * - OTA differential gain, lowest over the 0.4 to 0.8 V output swing
     - at least 62
     - 72.261
     - dB
     - ff_hot
     - met
     - extracted OTA
   * - SFDR at 4.609 MHz full scale, ff at 85 C and 1.08 V
     - at least 70
     - 118.09
     - dBc
     - ff_hot vdd=1.08
     - met
     - extracted core, OTA and CMFB
   * - SFDR at 4.609 MHz full scale, ss at 85 C and 1.08 V
     - at least 70
     - 101.62
     - dBc
     - ss_cold temp=85
     - met
     - extracted core, OTA and CMFB
   * - Power-down release to first settled sample, ss at 85 C and 1.08 V
     - at most 1000
     - 800.59
     - ns
     - ss_cold temp=85
     - met
     - extracted core, OTA and CMFB
   * - Power-down release to first settled sample, ff at 85 C and 1.08 V
     - at most 1000
     - 800.33
     - ns
     - ff_hot vdd=1.08
     - met
     - extracted core, OTA and CMFB
   * - Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C
     - at most 120
     - 101.2
     - uV
     - ss_cold temp=85
     - met
     - extracted core, OTA and CMFB
   * - Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C
     - at most 120
     - 114.72
     - uV
     - ff_hot temp=85
     - met
     - extracted core, OTA and CMFB
   * - Error of the first sample after a 10% over-range, full-scale step back
     - at most 100
     - 4.2
     - uV
     - ss_cold
     - met
     - extracted core, OTA and CMFB
   * - Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V)
     - at least 0
     - 67.863
     - mV
     - ss_cold
     - met
     - extracted core, OTA and CMFB
   * - Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V
     - at least 0
     - 79.602
     - mV
     - ff_hot vdd=1.08
     - met
     - extracted core, OTA and CMFB
   * - Largest gate-source voltage of a bootstrapped-switch device (the kit's rating)
     - at most 1.65
     - 1.4992
     - V
     - ff_hot
     - met
     - bootsw schematic
   * - Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest
     - at least 2
     - 10.739
     - us
     - ff_hot
     - met
     - por schematic
   * - Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest
     - at most 100
     - 27.884
     - us
     - ss_cold
     - met
     - por schematic
   * - Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V
     - at least 2
     - 6.0928
     - us
     - ff_hot temp=-40
     - met
     - por schematic
   * - Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V
     - at most 100
     - 39.704
     - us
     - ss_cold temp=85
     - met
     - por schematic
   * - Power-on reset cell supply current once settled
     - at most 100
     - 12.803
     - nA
     - ff_hot
     - met
     - por schematic

The wake-up at ss_cold has no figure: the wake bench's operating point in power-down does not converge there with
the boosted OTA extracted (Open items). The drawn blocks alone pass in the same run, each SIGNOFF PASS with the
kit's DRC at zero errors, LVS and its own row on Magic's netlist: the core samples the 4.609 MHz full-scale tone
with an SFDR of 98.9 dBc at ss_cold and 113.3 dBc at best (core_sfdr, at least 70 dBc), the OTA alone in the hold
network has a phase margin of 79.5 deg at ff_hot and 82.1 deg at best (ota_phase_margin, at least 55 deg), and the
CMFB alone leaves the output common mode 3.8 mV from 0.6 V at ss_cold (cmfb_output_cm, at most 20 mV). Extracted,
outp and outn carry 111.12 fF of wiring each in the core and 197.2 fF each in the OTA, and the OTA's inputs
41.59 fF and 41.57 fF.

In the clean-clone run Cp is 0.69 pF a side at the sampling instant at tt (noise bench, extracted core, OTA and
CMFB), the systematic offset at tt is -1.8 uV, and the real-number model's SFDR differs from the transistors' by
1.2 dB at tt (model 112.08 dBc against 113.25 dBc, goal model_agreement_db at most 3 dB). The hold and
phases benches and the block benches were run once at the crossings of the supply, temperature and process ranges
on commit ee2b60f (doc/crossings.rst, doc/crossings_blocks.rst): every row is met there, with the OTA's gain at
least 70.2 dB, the settling at most 13.6 uV and the output common mode at most 4.3 mV from 0.6 V, and the
power-on reset meets its rows at every crossing. The mismatch run of the hold bench (doc/mismatch.rst) is from
commit a70cb9c, before the CMFB was redrawn.

Curves
------

The spectrum, wake-up, loop and noise curves are drawn by tools/plots.py from the CI run above. The model
curve comes from ``make spectra`` and the layout from ``make layout``.

.. figure:: spectrum_tt.png

   Output spectrum at tt, 128 held samples of the 4.609 MHz full-scale tone (transistors, extracted core, OTA and CMFB).

.. figure:: model_sfdr.png

   SFDR against input frequency and amplitude, 4096-sample records from the real-number model with its noise on.
   The figures and the run are in the model spectra (doc/spectra.rst).

.. figure:: wake_tt.png

   Wake-up at tt: the differential and common-mode output after a pd release just after a rising clock edge, and
   ready (transistors, extracted core, OTA and CMFB, routed seq).

.. figure:: loop_tt.png

   Loop gain and phase of the hold feedback loop at tt (transistors, extracted core, OTA and CMFB).

.. figure:: noise_tt.png

   Output noise density of the hold at tt, 27 C, from .noise (an estimate, without the sampled 2kT(Cs + Cp)/Cs²).

.. figure:: sha_core_layout.png

   Layout of the drawn core, sha_core (495.8 um x 191.7 um).

.. figure:: ota_layout.png

   Layout of the drawn OTA (242.9 um x 192.9 um): PMOS sources and cascodes at the top, the input pair in ABBA over
   BAAB between the tail halves, NMOS cascodes and fold sources at the bottom, the PMOS boosters beside the PMOS
   rows and the NMOS boosters with their clamps beside the NMOS rows.

.. figure:: cmfb_layout.png

   Layout of the drawn CMFB (153.6 um x 184.4 um): refresh and sense capacitor arrays above the mirrored switch
   rows.

Open items
----------

The wake bench gives no figure at ss_cold: its operating point in power-down does not converge there with the
boosted OTA extracted, while it does with the OTA's schematic and at every other corner and crossing that the rows
name (800.19 to 800.59 ns). The row stands on the pending list, so the IP is not signed off.

The noise meets its rows, 107.2 uV at tt, 85 C and 114.7 uV at ff, 85 C (noise bench, extracted core, OTA and
CMFB), but not the design target of 106 uV at tt, 85 C. The charge that S_bp freezes on the summing node alone gives
81 uV there, and the boosters 24 uV.

The OTA's gain over the swing is at least 62 dB everywhere, but under the design target of 74 dB at ff_hot
(72.3 dB) and at the hot, low-supply crossings (70.2 dB at sf, 85 C, 1.08 V), which the gain-of-two mode needs.

The power-down current at ff_hot, from vdd and vcm together, is 4.88 uA with the clock running, under its limit of
5 uA but not the design aim of 3 uA.

At ss_cold the operating points of the whole-circuit benches converge only through ngspice's transient fallback.
The hold, sfdr and phases benches start with the CMFB preset for one clock period, as after power-up, so that the
fallback finds the outputs at vcm; they read after five to thirteen clock cycles, and the rows are met.

The sequencer counting from a por release has been simulated in Icarus, not at transistor level, and supply
ramps slower than 50 us are not served by the power-on reset.
