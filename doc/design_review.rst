Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and worked concrete cases
through it. A second review of the plan added cases S1 to S3. Each finding is listed once, with the run or test
that now covers it. "Not yet" means that no run covers it so far.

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
     - phases bench (``sum_min_mv``, ``sbp_charge_fc``); summing_node_min row; sfdr at ff_hot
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
     - Once the core is drawn, its layout key makes every bench of the configuration simulate the extracted
       core, and the core-alone row is an addition.
     - not yet (the core is not drawn)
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
