Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit 7a7deb7, run on 2026-12-23, benches ota, startup, bootsw, por, loop, phases, hold.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99321 | V/V | ss_cold temp=85.0 | 0.99321 | 0.99321 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99321 | V/V | ss_cold temp=85.0 | 0.99321 | 0.99321 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 47.3 | uV | ss_cold temp=85.0 | 47.3 | 47.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.157 | deg | ss_cold temp=85.0 | 84.157 | 84.157 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 67.642 | deg | ss_cold temp=85.0 | 67.642 | 67.642 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.9509 | mV | ss_cold temp=85.0 | 1.9509 | 1.9509 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.9736 | ns | ss_cold temp=85.0 | 1.9736 | 1.9736 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.153 | dB | ss_cold temp=85.0 | 48.153 | 48.153 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 71.507 | mV | ss_cold temp=85.0 | 71.507 | 71.507 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 71.507 | mV | ss_cold temp=85.0 vdd=1.08 | 71.507 | 71.507 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2941 | V | ss_cold temp=85.0 | 1.2941 | 1.2941 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 28.274 | us | ss_cold temp=85.0 | 28.274 | 28.274 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 39.306 | us | ss_cold temp=85.0 | 39.306 | 39.306 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 28.274 | us | ss_cold temp=85.0 | 28.274 | 28.274 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 39.306 | us | ss_cold temp=85.0 | 39.306 | 39.306 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50372 | nA | ss_cold temp=85.0 | 0.50372 | 0.50372 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99461 | V/V | ff_hot temp=-40.0 | 0.99461 | 0.99461 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99461 | V/V | ff_hot temp=-40.0 | 0.99461 | 0.99461 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 1.2 | uV | ff_hot temp=-40.0 | 1.2 | 1.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.737 | deg | ff_hot temp=-40.0 | 82.737 | 82.737 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.095 | deg | ff_hot temp=-40.0 | 63.095 | 63.095 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.0979 | mV | ff_hot temp=-40.0 | 1.0979 | 1.0979 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 0.9305 | ns | ff_hot temp=-40.0 | 0.9305 | 0.9305 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.865 | dB | ff_hot temp=-40.0 | 51.865 | 51.865 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 130.9 | mV | ff_hot temp=-40.0 | 130.9 | 130.9 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 80.345 | mV | ff_hot temp=-40.0 vdd=1.08 | 80.345 | 80.345 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 5.9868 | us | ff_hot temp=-40.0 | 5.9868 | 5.9868 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 11.557 | us | ff_hot temp=-40.0 | 11.557 | 11.557 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 5.9868 | us | ff_hot temp=-40.0 | 5.9868 | 5.9868 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 11.557 | us | ff_hot temp=-40.0 | 11.557 | 11.557 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 1.0768 | nA | ff_hot temp=-40.0 | 1.0768 | 1.0768 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99449 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99449 | 0.99449 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99449 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99449 | 0.99449 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 8.1 | uV | ff_hot temp=-40.0 vdd=1.08 | 8.1 | 8.1 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.034 | deg | ff_hot temp=-40.0 vdd=1.08 | 83.034 | 83.034 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.995 | deg | ff_hot temp=-40.0 vdd=1.08 | 63.995 | 63.995 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.1598 | mV | ff_hot temp=-40.0 vdd=1.08 | 0.1598 | 0.1598 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.202 | ns | ff_hot temp=-40.0 vdd=1.08 | 1.202 | 1.202 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 50.85 | dB | ff_hot temp=-40.0 vdd=1.08 | 50.85 | 50.85 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 80.345 | mV | ff_hot temp=-40.0 vdd=1.08 | 80.345 | 80.345 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 80.345 | mV | ff_hot temp=-40.0 vdd=1.08 | 80.345 | 80.345 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 2.4831 | us | ff_hot temp=-40.0 vdd=1.08 | 2.4831 | 2.4831 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 15.112 | us | ff_hot temp=-40.0 vdd=1.08 | 15.112 | 15.112 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 2.4831 | us | ff_hot temp=-40.0 vdd=1.08 | 2.4831 | 2.4831 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 15.112 | us | ff_hot temp=-40.0 vdd=1.08 | 15.112 | 15.112 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50803 | nA | ff_hot temp=-40.0 vdd=1.08 | 0.50803 | 0.50803 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99231 | V/V | ff_hot vdd=1.08 | 0.99231 | 0.99231 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99231 | V/V | ff_hot vdd=1.08 | 0.99231 | 0.99231 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 7.3 | uV | ff_hot vdd=1.08 | 7.3 | 7.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.717 | deg | ff_hot vdd=1.08 | 82.717 | 82.717 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.479 | deg | ff_hot vdd=1.08 | 65.479 | 65.479 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.4261 | mV | ff_hot vdd=1.08 | 0.4261 | 0.4261 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.5981 | ns | ff_hot vdd=1.08 | 1.5981 | 1.5981 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 46.706 | dB | ff_hot vdd=1.08 | 46.706 | 46.706 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 80.217 | mV | ff_hot vdd=1.08 | 80.217 | 80.217 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 80.217 | mV | ff_hot vdd=1.08 | 80.217 | 80.217 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 6.3373 | us | ff_hot vdd=1.08 | 6.3373 | 6.3373 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 20.615 | us | ff_hot vdd=1.08 | 20.615 | 20.615 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 2.4831 | us | ff_hot temp=-40 vdd=1.08 | 2.4831 | 2.4831 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 20.615 | us | ff_hot temp=85 vdd=1.08 | 20.615 | 20.615 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 10.209 | nA | ff_hot vdd=1.08 | 10.209 | 10.209 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99448 | V/V | ss_bcs | 0.99448 | 0.99448 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99448 | V/V | ss_bcs | 0.99448 | 0.99448 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 4.8 | uV | ss_bcs | 4.8 | 4.8 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.145 | deg | ss_bcs | 83.145 | 83.145 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 72.905 | deg | ss_bcs | 72.905 | 72.905 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.86245 | mV | ss_bcs | 0.86245 | 0.86245 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.4801 | ns | ss_bcs | 1.4801 | 1.4801 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.059 | dB | ss_bcs | 51.059 | 51.059 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 81.922 | mV | ss_bcs | 81.922 | 81.922 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 81.922 | mV | ss_bcs vdd=1.08 | 81.922 | 81.922 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 32.296 | us | ss_bcs temp=85 | 32.296 | 32.296 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 |  | nA |  |  |  | not measured |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99376 | V/V | ff_wcs | 0.99376 | 0.99376 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99376 | V/V | ff_wcs | 0.99376 | 0.99376 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 15.5 | uV | ff_wcs | 15.5 | 15.5 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.834 | deg | ff_wcs | 83.834 | 83.834 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.087 | deg | ff_wcs | 66.087 | 66.087 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.39395 | mV | ff_wcs | 0.39395 | 0.39395 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.2769 | ns | ff_wcs | 1.2769 | 1.2769 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.55 | dB | ff_wcs | 49.55 | 49.55 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 121.33 | mV | ff_wcs | 121.33 | 121.33 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 69.625 | mV | ff_wcs vdd=1.08 | 69.625 | 69.625 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 14.063 | us | ff_wcs | 14.063 | 14.063 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 19.795 | us | ff_wcs | 19.795 | 19.795 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 9.445 | us | ff_wcs temp=-40 | 9.445 | 9.445 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 19.795 | us | ff_wcs temp=85 | 19.795 | 19.795 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 12.805 | nA | ff_wcs | 12.805 | 12.805 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99271 | V/V | sf_hot | 0.99271 | 0.99271 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99271 | V/V | sf_hot | 0.99271 | 0.99271 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 2.3 | uV | sf_hot | 2.3 | 2.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.49 | deg | sf_hot | 83.49 | 83.49 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.097 | deg | sf_hot | 66.097 | 66.097 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.4244 | mV | sf_hot | 0.4244 | 0.4244 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7826 | ns | sf_hot | 1.7826 | 1.7826 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 47.518 | dB | sf_hot | 47.518 | 47.518 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 77.954 | mV | sf_hot | 77.954 | 77.954 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 77.954 | mV | sf_hot vdd=1.08 | 77.954 | 77.954 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 13.792 | us | sf_hot | 13.792 | 13.792 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 26.926 | us | sf_hot | 26.926 | 26.926 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 7.3016 | us | sf_hot temp=-40 | 7.3016 | 7.3016 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 26.926 | us | sf_hot temp=85 | 26.926 | 26.926 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 2.186 | nA | sf_hot | 2.186 | 2.186 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99311 | V/V | fs_hot | 0.99311 | 0.99311 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99311 | V/V | fs_hot | 0.99311 | 0.99311 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 5.8 | uV | fs_hot | 5.8 | 5.8 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.485 | deg | fs_hot | 83.485 | 83.485 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.95 | deg | fs_hot | 65.95 | 65.95 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.6469 | mV | fs_hot | 1.6469 | 1.6469 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7529 | ns | fs_hot | 1.7529 | 1.7529 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.014 | dB | fs_hot | 48.014 | 48.014 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 71.855 | mV | fs_hot | 71.855 | 71.855 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 71.855 | mV | fs_hot vdd=1.08 | 71.855 | 71.855 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 18.843 | us | fs_hot | 18.843 | 18.843 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 30.465 | us | fs_hot | 30.465 | 30.465 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 10.75 | us | fs_hot temp=-40 | 10.75 | 10.75 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 30.465 | us | fs_hot temp=85 | 30.465 | 30.465 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 3.065 | nA | fs_hot | 3.065 | 3.065 | met on the schematic |
