Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and worked concrete cases
through it. A second review of the plan added cases S1 to S3. Runs of the first transistor circuit at the
crossings of the specification's ranges, outside CI, added cases C1 to C9, and the crossing runs of the drawn core
case C10. A review of the landed circuit added cases L1 to L7, the drawing of the OTA and the CMFB cases L8 and L9, a
review of the drawn circuit cases L10 to L14, the review of the gain boosting case P6 and a review of the power-down
current case L15. Each finding is listed once, with the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input pair's gm was counted twice. With the gm/ID that the headroom allows, the total noise reaches
       122 to 134 uV at 85 C.
     - serious
     - Input pair near gm/ID 20, and Cn of 2.0 pF a side raises the load. Cn is the first lever if the total
       exceeds 108 uV at 85 C.
     - noise row at 27 C and 85 C; ``gamma_nf`` of the ota bench
   * - R2
     - With S_bp to ground, the flip drives a summing node below ground, so S_bp leaks an input-dependent
       charge at ff_hot.
     - serious
     - S_bp returns to vsum (0.3 V), and a 240 fF kick capacitor from ph1b lifts each bottom plate when the
       input switch opens.
     - phases bench (``sum_min_mv``, the lowest summing-node voltage after the flip); summing_node_min at the
       three corners and at ff, 85 C, 1.08 V; sfdr at ff_hot. The charge through S_bp is not printed.
   * - R3
     - The CMFB charge does not survive a power-down, so the first samples flagged ready carry a common-mode
       error.
     - serious
     - The CMFB is preset across vcm and vbref while ready is low, with output switches strong enough to hold
       the running OTA.
     - wake bench, started from the operating point in power-down, where vbref is at ground
   * - R4
     - In the .op of the noise and loop benches the CM loop is open at DC and the output drifts to a rail.
     - serious
     - Noiseless elements close the loops at DC at the steady voltage of Cc. The benches give no figure unless
       the output CM is within 20 mV of 0.6 V with every OTA device saturated.
     - noise and loop benches
   * - R5
     - A CM probe at the OTA inputs never passes the CMFB.
     - serious
     - The CM loop is broken at the CMFB output, in hold and in sampling, and the worse margin is reported.
     - loop bench, cm_phase_margin row
   * - R6
     - Noise read at the outputs counts the output node's own kT/C and the next-stage switch.
     - serious
     - Noise is read across the next-stage capacitors. The next stage's switches are noiseless resistors of
       their on-resistance.
     - noise bench
   * - R7
     - A0 of 66 dB with 56 dB at the ends of the swing gives HD3 of -70 dBc from the OTA alone.
     - serious
     - The OTA must hold 62 dB over the swing. The first cut gives 53 dB, so the row stays open.
     - ota_gain_swing row (ota bench); sfdr rows
   * - R8
     - 4.609 MHz is not exactly 59 cycles in 128 samples, so leakage reads about -46 dBc.
     - minor
     - The tone is 4.609375 MHz.
     - sfdr bench; FFT tests
   * - R9
     - S_fb and the next stage's input switch both open on the fall of ph2, which is a race.
     - minor
     - The next stage samples on ph2a, which falls first.
     - hold and sfdr benches, whose load uses ph2a
   * - R10
     - Six clocked flip-flops in power-down draw about 2 uA at ff_hot.
     - minor
     - Only the two synchroniser flip-flops are clocked in power-down; the counter sits behind sg13g2_lgcp_1.
     - pd_current row at ff_hot
   * - R11
     - If the bias never starts, both currents are leakage and their ratio is still near one.
     - minor
     - The startup run gives no figure unless both currents exceed half the design value.
     - startup bench
   * - R12
     - The slew budget used more current than is available at ss_cold.
     - minor
     - The step out of reset is 0.2 V a side; the budget slews on the branch current at ss_cold.
     - settling row at ss_cold
   * - S1
     - The binding rows are run with the schematic core while the core is drawn, so routing capacitance on the
       summing nodes could cost SFDR and settling unseen.
     - serious
     - The core is drawn (layout/sha_core.py). Its layout key makes every bench of signoff/sha.toml simulate
       the extracted core, and signoff/sha_core.toml adds DRC, LVS and the core-alone row core_sfdr.
     - every bench of signoff/sha.toml; signoff/sha_core.toml
   * - S2
     - The CMFB switches sit near 0.6 V, where a transmission gate of short devices does not conduct at
       ss_cold.
     - serious
     - The switches on vcm and on the outputs pair a long NMOS (L of 1 um, Vt near 0.34 V at ss_cold) with a
       PMOS of L = 0.5 um, so no boosted drive is needed.
     - wake and hold benches at ss_cold
   * - S3
     - The wake row can pass while the first samples flagged ready are unsettled, and a zero input hides a weak
       OTA.
     - serious
     - The input alternates at full scale. wake_ns is the end of the first hold flagged ready, and the run gives
       no figure unless that hold and the next three are within 100 uV and 20 mV.
     - wake bench and the tests of its post script
   * - C1
     - At ff, 85 C, 1.08 V SFDR was 64.8 dBc, because the constant-gm reference ran 1.5 times its typical
       current and the fold node had no room at the low end of the swing. ss, 85 C, 1.08 V gave 70.2 dBc.
     - serious
     - rsil reference, whose temperature coefficient offsets the mobility's; cascode biases that track the
       fold vdsat; OTA devices near weak inversion. The swing gain stays below 62 dB (four recorded attempts).
     - rows sfdr_fast_hot_low_supply and sfdr_slow_hot_low_supply; ota_gain_swing (pending)
   * - C2
     - At ff_hot the first sample flagged ready was 168 uV off, because vbref was still 7 mV low when the
       CMFB preset was released.
     - serious
     - Faster bias start-up; seq releases the preset two counted edges before ready; refresh capacitors of
       1.2 pF.
     - wake row at every corner
   * - C3
     - In a stretched hold at ff_hot the output moved 34 uV after 47 ns, so the settling figure was mostly a
       tail.
     - serious
     - The tail was the common mode of the floating summing nodes drifting with leakage at 85 C (2.7 mV in
       1 us) through the OTA's common-mode-dependent gain, and the CM loop still converging. The flatter OTA
       and the faster CMFB remove most of it. The hold bench prints drift_uv from 250 ns to 1 us.
     - settling row; drift_uv of the hold bench
   * - C4
     - An output common-mode figure under 1 mV is judged not measured, so a better CMFB could fail CI.
     - minor
     - The hold bench lists settle_uv, drift_uv, cm_mv and offset_mv in as_printed.
     - output_cm rows
   * - C5
     - The bootstrapped switch shorted its input at turn-off: the top-plate PMOS stayed on and the bottom plate
       was grounded while the switch conducted (outp fell from 0.865 to 0.451 V at ff, -40 C, 1.32 V).
     - serious
     - pgate is kicked to the top plate by clkb, and the bottom plate is grounded from a delayed clock. The
       kick capacitors on the bottom plates are gone.
     - bootsw bench and row bootsw_vgs; phases and hold benches; summing_node_min row
   * - C6
     - The next stage lost 2.4 to 3.6% of what it held, because its far plate fell below ground and its ph2a
       switch leaked.
     - serious
     - The next stage's far plates go to a 0.3 V reference; xlift gives back the gate's coupled charge; the
       sfdr bench prints held_gain.
     - sfdr bench (held_gain)
   * - C7
     - The top level's connectivity was written twice, in spice/sha.spice and in the static benches.
     - minor
     - spice/sha_analog.spice holds the analog part once, with the OTA's inputs, outputs and CM input as
       ports of their own; the top level and the static benches instantiate it.
     - noise and loop benches, which now also check that the feedback switches conduct
   * - C8
     - The OTA's sizes could not be read from the tables, which had no 0.35 um length and held VDS and VSB
       fixed.
     - minor
     - design/gmid.py covers VDS, VSB and the lengths used; design/ota_sizing.py and design/bias_sizing.py
       derive the sizes; the ota bench prints each device's current, gm/ID and vds - vdsat.
     - tests/test_gmid.py; ota bench
   * - C9
     - A fresh machine could not draw the plots, because matplotlib was not installed.
     - minor
     - requirements.txt installs it; the README says how to run one bench by hand.
     - .ci/run
   * - C10
     - At ss, 85 C, 1.08 V with the capacitors at wcs the hold settled to 355.7 uV against 100 uV: the rising
       output slewed for about 22 ns on the 100 uA PMOS branch.
     - serious
     - Branches of 150 uA, as the plan has them, with the widths scaled so that every density and bias
       replica stays as it was.
     - make crossings (hold at ss, 85 C, 1.08 V); settling row at the three corners
   * - C11
     - With pd low at power-up the flops of seq start in any state. A gate-level run started from its operating
       point at ff_hot came up with the count at 3, so ready rose on the third clock edge, with no CMFB preset,
       and Icarus held ready at x.
     - serious
     - A power-on reset cell (por) in the top level, with no static current, holds seq cleared until 2.5 to 39 us
       after the supply reaches 1.08 V; seq clears on it as on pd.
     - reset bench (power-up with pd low behind por); por bench rows at the three corners and two crossings
   * - L1
     - The noise bench added 2kT/Cs for the sampling, but S_bp freezes the charge of the whole summing node, Cs
       plus Cp. With Cp near 0.9 pF (the input pair's gate with its overlap, the wiring and S_bp) the total at
       tt, 85 C was about 124 uV against 120, where the bench printed 114.5 uV.
     - serious
     - The sampling term is 2kT(Cs + Cp)/Cs², with Cp measured by AC at the summing node at the bench's own
       operating point. Cn is 7.0 pF a side and the OTA runs a 700 uA tail and 200 uA branches.
       The target of 100 uV at tt, 85 C is not reached (106.2 uV), and noise has own rows at ss and ff at 85 C.
     - noise rows at tt (27 C, 85 C), noise_slow_hot and noise_fast_hot; the bench's device-group shares;
       tests of the sampling term
   * - L2
     - The wake bench released pd just after a rising clock edge only. Released just before one, the
       synchroniser takes it an edge earlier and the CMFB preset ended 100 ns earlier, while vbref was still
       charging the fold-source gates. At ss, 85 C, 1.08 V the first hold flagged ready had its common mode
       56.4 mV from vcm.
     - serious
     - The vbref replica carries twice the reference, and seq releases the preset on the third counted edge and
       raises ready on the fifth. The wake bench releases pd just after and 1 ns before a rising edge, each from
       the operating point in power-down, and wake_ns is the later of the two. With the redesigned OTA the
       ss, 85 C, 1.08 V crossing missed again: the bias core itself had not settled when the preset ended,
       because its start-up fell off at vbn = 0.21 V. The start-up now holds its injection on until vbn is
       near its final value (doc/failures.rst), and the bias settles 275 ns after the release there.
     - wake row at the three corners; own rows wake_slow_hot_low_supply and wake_fast_hot_low_supply; the
       startup bench's injection_off_mv
   * - L3
     - The reset switch loaded outn alone with its lift capacitor and sat off the array's axis (outp 98.9 fF,
       outn 90.4 fF extracted), so every hold started with a one-sided kick of about 19 mV.
     - minor
     - Two bootstrapped switches from a mid node (rmid), one onto each output, mirrored about the array's
       axis: extracted, outp has 95.6 fF and outn 95.5 fF, and the reset's opening gives both the same step.
     - extracted capacitances of signoff/sha_core.toml; hold bench
   * - L4
     - The power-down current at ff_hot was 4.47 uA against 5 uA, most of it the clock tree of seq ahead of its
       clock gate, which runs in power-down.
     - minor
     - The flow builds the clock tree on the gated clock alone, so clk drives only the two synchroniser
       flip-flops and the clock gate.
     - pd_current row at ff_hot
   * - L5
     - This table said that the phases bench logs the charge through S_bp, which it does not print;
       summing_node_min was not run at ff, 85 C, 1.08 V; the bootstrapped-switch stress list was typed by hand
       and still named a removed device.
     - minor
     - The table says what the bench prints (R2); summing_node_min_fast_hot_low_supply runs the crossing; the
       stress list is read from the devices of the bootsw subcircuit.
     - phases bench; bootsw bench and the tests of its post script
   * - L6
     - ota_gain_swing missed 62 dB after four recorded attempts with the plain folded cascode, and a release
       could not carry it without a record.
     - minor
     - Both cascodes are gain-boosted and the row is met at every corner and crossing, so it needs no record.
     - ota bench at the three corners and the crossings
   * - L7
     - At ss_cold the pgate return path of the bootstrapped switch stopped conducting in mid-range (its PMOS
       half in the top-plate well, about 1 V of reverse body bias), so pgate lagged the input and caught up
       from it in a fixed window: 79.5 dBc at full scale and 78.9 dBc at -1 dBFS.
     - serious
     - xpgate_downp has an n-well of its own on pmid, so the path conducts over the whole input range; the
       bootsw bench prints pgate_lag_mv, the largest lag of pgate behind the input while on.
     - sfdr and core_sfdr at ss_cold; the bootsw bench's pgate lag over the input range
   * - L8
     - The loop, noise and ota benches checked the OTA's saturation and grouped its noise by device name
       (xinp, xfolda), which the extraction renumbers, so on the drawn OTA they would have stopped in ngspice.
     - serious
     - The decks write ngspice's show tables of every device, and the post scripts (benches/otaop.py) give
       each OTA device its part by its gate net and check vds against vdsat for every one, schematic or
       extracted; the ota bench lists each part at the centre and both ends of the swing.
     - loop, noise, ota and ota_alone benches; the tests of otaop, loop, noise and ota
   * - L9
     - Magic's netlist of the drawn OTA has 736 transistors, a finger each, and ran the hold bench three times
       slower than the schematic; joined as ng fingers instead, the kit's model gave 0.12 dB more gain at
       10 MHz than the fingers apart.
     - minor
     - layout/merge.py joins the fingers of each device with a multiplier and the average junctions, which
       matches the fingers to the printed digits; signoff/sha.toml simulates the joined netlists of the
       core, OTA and CMFB, and the configurations of the blocks alone keep Magic's own.
     - the tests of merge.py; hold bench at tt on both netlists (doc/failures.rst)
   * - L10
     - At ss, 85 C, 1.08 V the PMOS sources and cascodes sat 2 to 6 mV above vdsat at the top of the swing, where
       the gain fell.
     - minor
     - The boosters hold pa at the replica's level, and the booster multiplies the cascode's output resistance
       whether the cascode or the source is nearer triode. The 0.28 V above the highest output equals the sum
       of the two vdsat at 85 C, so one of them still sits within 10 mV of triode at the top of the swing at
       that crossing (the ota bench lists both), and the gain there is 73 dB.
     - ota bench at the crossings (doc/crossings.rst)
   * - L11
     - rmid sits near ground through every hold, not at the common mode as the netlist's comment said.
     - minor
     - The comment now says where rmid sits and why: a hand run that held it at 0.6 V through every hold moved
       the common mode 10 ns into ph1 by 0.2 to 0.6 mV and the end-of-hold figures by less than 1 uV, so it
       gets no tie, which would need a vcm port on the core.
     - hold bench
   * - L12
     - The extracted bottom plates differed by 2 fF to ground (bpp 100.03 fF, bpn 98.02 fF).
     - minor
     - The two bottom-plate lines under each row of the array cross on its axis, so bpn's wiring mirrors bpp's
       (99.66 fF to vss each).
     - extraction of signoff/sha_core.toml
   * - L13
     - The OTA's fold sources, cascodes and PMOS sources were mirrored side by side rather than
       common-centroid.
     - minor
     - Common-centroid in the redrawn OTA, with the boosters' pairs.
     - layout/ota.py; extraction of signoff/ota.toml
   * - L14
     - A 20 mV sine on vdd at 859 kHz puts sidebands on the 4.609 MHz tone at -76.8 dBc at tt and -72.2 dBc at
       ss_cold, because the sample instant moves about 0.5 and 0.85 ps per mV of vdd.
     - serious (margin)
     - A regulated rail for the drive of the sampling edge, planned with the clock generator's drawing. The
       boosters do not touch that path.
     - open
   * - L15
     - Outputs held at vcm in power-down let the OTA's output stacks draw 5.7 uA from vcm at ff_hot, uncounted.
     - serious
     - Outputs grounded in power-down and preset from the release; the bench counts vdd and vcm.
     - pd_current row at ff_hot
   * - P6
     - In every full-scale hold one NMOS cascode turns off and its fold node rises by about 0.4 V for 20 to
       30 ns, so a booster sensing it drives its cascode gate to a rail and recovers too late for the settling
       row.
     - serious
     - A comparator clamp on each NMOS booster's output holds the gate about 0.1 V under its operating point
       after a dip of about 2 ns, and the gate is back within about 20 ns of the start of the hold (hand probe of the hold bench at tt); the PMOS cascodes
       never turn off, so their boosters move about 60 mV and have no clamp. The hold bench prints each
       booster's largest excursion and the error halfway through the hold, and the overrange bench drives 10%
       over full scale.
     - hold bench (boost_n_mv, boost_p_mv, mid_uv); overrange_recovery
