Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit b55b116, run on 2026-12-22, benches ota, startup, bootsw, loop, phases, hold.

As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99301 | V/V | ss_cold temp=85.0 | 0.99301 | 0.99301 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99301 | V/V | ss_cold temp=85.0 | 0.99301 | 0.99301 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 47.9 | uV | ss_cold temp=85.0 | 47.9 | 47.9 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.395 | deg | ss_cold temp=85.0 | 84.395 | 84.395 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 73.373 | deg | ss_cold temp=85.0 | 73.373 | 73.373 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.8344 | mV | ss_cold temp=85.0 | 2.8344 | 2.8344 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.9029 | ns | ss_cold temp=85.0 | 1.9029 | 1.9029 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.226 | dB | ss_cold temp=85.0 | 48.226 | 48.226 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 43.47 | mV | ss_cold temp=85.0 | 43.47 | 43.47 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3173 | V | ss_cold temp=85.0 | 1.3173 | 1.3173 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9944 | V/V | ff_hot temp=-40.0 | 0.9944 | 0.9944 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9944 | V/V | ff_hot temp=-40.0 | 0.9944 | 0.9944 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 20.5 | uV | ff_hot temp=-40.0 | 20.5 | 20.5 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.583 | deg | ff_hot temp=-40.0 | 82.583 | 82.583 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.155 | deg | ff_hot temp=-40.0 | 64.155 | 64.155 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.6768 | mV | ff_hot temp=-40.0 | 2.6768 | 2.6768 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 0.9052 | ns | ff_hot temp=-40.0 | 0.9052 | 0.9052 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 52.412 | dB | ff_hot temp=-40.0 | 52.412 | 52.412 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 100.63 | mV | ff_hot temp=-40.0 | 100.63 | 100.63 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4282 | V | ff_hot temp=-40.0 | 1.4282 | 1.4282 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99427 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99427 | 0.99427 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99427 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99427 | 0.99427 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 3.7 | uV | ff_hot temp=-40.0 vdd=1.08 | 3.7 | 3.7 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.1 | deg | ff_hot temp=-40.0 vdd=1.08 | 83.1 | 83.1 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 68.897 | deg | ff_hot temp=-40.0 vdd=1.08 | 68.897 | 68.897 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.7441 | mV | ff_hot temp=-40.0 vdd=1.08 | 3.7441 | 3.7441 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.1626 | ns | ff_hot temp=-40.0 vdd=1.08 | 1.1626 | 1.1626 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.162 | dB | ff_hot temp=-40.0 vdd=1.08 | 51.162 | 51.162 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 55.289 | mV | ff_hot temp=-40.0 vdd=1.08 | 55.289 | 55.289 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2544 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2544 | 1.2544 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99202 | V/V | ff_hot vdd=1.08 | 0.99202 | 0.99202 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99202 | V/V | ff_hot vdd=1.08 | 0.99202 | 0.99202 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 22.6 | uV | ff_hot vdd=1.08 | 22.6 | 22.6 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.622 | deg | ff_hot vdd=1.08 | 82.622 | 82.622 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 68.166 | deg | ff_hot vdd=1.08 | 68.166 | 68.166 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.2908 | mV | ff_hot vdd=1.08 | 2.2908 | 2.2908 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.5562 | ns | ff_hot vdd=1.08 | 1.5562 | 1.5562 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 46.718 | dB | ff_hot vdd=1.08 | 46.718 | 46.718 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 55.275 | mV | ff_hot vdd=1.08 | 55.275 | 55.275 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3286 | V | ff_hot vdd=1.08 | 1.3286 | 1.3286 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9943 | V/V | ss_bcs | 0.9943 | 0.9943 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9943 | V/V | ss_bcs | 0.9943 | 0.9943 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 4.6 | uV | ss_bcs | 4.6 | 4.6 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.584 | deg | ss_bcs | 82.584 | 82.584 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 77.895 | deg | ss_bcs | 77.895 | 77.895 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 4.1037 | mV | ss_bcs | 4.1037 | 4.1037 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.4149 | ns | ss_bcs | 1.4149 | 1.4149 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.391 | dB | ss_bcs | 51.391 | 51.391 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 62.169 | mV | ss_bcs | 62.169 | 62.169 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2891 | V | ss_bcs | 1.2891 | 1.2891 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99357 | V/V | ff_wcs | 0.99357 | 0.99357 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99357 | V/V | ff_wcs | 0.99357 | 0.99357 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 20.4 | uV | ff_wcs | 20.4 | 20.4 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.634 | deg | ff_wcs | 83.634 | 83.634 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.691 | deg | ff_wcs | 66.691 | 66.691 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.8407 | mV | ff_wcs | 1.8407 | 1.8407 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.247 | ns | ff_wcs | 1.247 | 1.247 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.893 | dB | ff_wcs | 49.893 | 49.893 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 86.517 | mV | ff_wcs | 86.517 | 86.517 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5396 | V | ff_wcs | 1.5396 | 1.5396 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99246 | V/V | sf_hot | 0.99246 | 0.99246 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99246 | V/V | sf_hot | 0.99246 | 0.99246 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 1.7 | uV | sf_hot | 1.7 | 1.7 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.495 | deg | sf_hot | 83.495 | 83.495 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 70.848 | deg | sf_hot | 70.848 | 70.848 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.2117 | mV | sf_hot | 2.2117 | 2.2117 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7334 | ns | sf_hot | 1.7334 | 1.7334 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 47.622 | dB | sf_hot | 47.622 | 47.622 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 51.892 | mV | sf_hot | 51.892 | 51.892 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2937 | V | sf_hot | 1.2937 | 1.2937 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99289 | V/V | fs_hot | 0.99289 | 0.99289 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99289 | V/V | fs_hot | 0.99289 | 0.99289 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 8.1 | uV | fs_hot | 8.1 | 8.1 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.481 | deg | fs_hot | 83.481 | 83.481 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 69.829 | deg | fs_hot | 69.829 | 69.829 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.8384 | mV | fs_hot | 2.8384 | 2.8384 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.6924 | ns | fs_hot | 1.6924 | 1.6924 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.084 | dB | fs_hot | 48.084 | 48.084 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 43.622 | mV | fs_hot | 43.622 | 43.622 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3364 | V | fs_hot | 1.3364 | 1.3364 | met on the schematic |
