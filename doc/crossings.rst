Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit 823b9f6, run on 2026-12-22, benches ota, startup, bootsw, loop, phases, hold.

As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99296 | V/V | ss_cold temp=85.0 | 0.99296 | 0.99296 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99296 | V/V | ss_cold temp=85.0 | 0.99296 | 0.99296 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 355.7 | uV | ss_cold temp=85.0 | 355.7 | 355.7 | missed on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.17 | deg | ss_cold temp=85.0 | 84.17 | 84.17 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 70.43 | deg | ss_cold temp=85.0 | 70.43 | 70.43 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.4944 | mV | ss_cold temp=85.0 | 2.4944 | 2.4944 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.9147 | ns | ss_cold temp=85.0 | 1.9147 | 1.9147 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.625 | dB | ss_cold temp=85.0 | 49.625 | 49.625 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 46.806 | mV | ss_cold temp=85.0 | 46.806 | 46.806 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3191 | V | ss_cold temp=85.0 | 1.3191 | 1.3191 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99483 | V/V | ff_hot temp=-40.0 | 0.99483 | 0.99483 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99483 | V/V | ff_hot temp=-40.0 | 0.99483 | 0.99483 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 27.1 | uV | ff_hot temp=-40.0 | 27.1 | 27.1 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.422 | deg | ff_hot temp=-40.0 | 82.422 | 82.422 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 60.893 | deg | ff_hot temp=-40.0 | 60.893 | 60.893 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.2573 | mV | ff_hot temp=-40.0 | 2.2573 | 2.2573 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 0.91 | ns | ff_hot temp=-40.0 | 0.91 | 0.91 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 53.604 | dB | ff_hot temp=-40.0 | 53.604 | 53.604 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 103.08 | mV | ff_hot temp=-40.0 | 103.08 | 103.08 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4241 | V | ff_hot temp=-40.0 | 1.4241 | 1.4241 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99476 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99476 | 0.99476 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99476 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99476 | 0.99476 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 5.8 | uV | ff_hot temp=-40.0 vdd=1.08 | 5.8 | 5.8 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.944 | deg | ff_hot temp=-40.0 vdd=1.08 | 82.944 | 82.944 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.489 | deg | ff_hot temp=-40.0 vdd=1.08 | 65.489 | 65.489 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.4066 | mV | ff_hot temp=-40.0 vdd=1.08 | 3.4066 | 3.4066 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.1693 | ns | ff_hot temp=-40.0 vdd=1.08 | 1.1693 | 1.1693 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 52.621 | dB | ff_hot temp=-40.0 vdd=1.08 | 52.621 | 52.621 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 58.64 | mV | ff_hot temp=-40.0 vdd=1.08 | 58.64 | 58.64 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3418 | V | ff_hot temp=-40.0 vdd=1.08 | 1.3418 | 1.3418 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9927 | V/V | ff_hot vdd=1.08 | 0.9927 | 0.9927 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9927 | V/V | ff_hot vdd=1.08 | 0.9927 | 0.9927 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 8.9 | uV | ff_hot vdd=1.08 | 8.9 | 8.9 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.461 | deg | ff_hot vdd=1.08 | 82.461 | 82.461 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.009 | deg | ff_hot vdd=1.08 | 65.009 | 65.009 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.8596 | mV | ff_hot vdd=1.08 | 1.8596 | 1.8596 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.5631 | ns | ff_hot vdd=1.08 | 1.5631 | 1.5631 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.31 | dB | ff_hot vdd=1.08 | 48.31 | 48.31 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 57.627 | mV | ff_hot vdd=1.08 | 57.627 | 57.627 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3289 | V | ff_hot vdd=1.08 | 1.3289 | 1.3289 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9948 | V/V | ss_bcs | 0.9948 | 0.9948 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9948 | V/V | ss_bcs | 0.9948 | 0.9948 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 14 | uV | ss_bcs | 14 | 14 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.368 | deg | ss_bcs | 82.368 | 82.368 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 74.333 | deg | ss_bcs | 74.333 | 74.333 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 4.0954 | mV | ss_bcs | 4.0954 | 4.0954 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.4259 | ns | ss_bcs | 1.4259 | 1.4259 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 52.787 | dB | ss_bcs | 52.787 | 52.787 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 62.16 | mV | ss_bcs | 62.16 | 62.16 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2906 | V | ss_bcs | 1.2906 | 1.2906 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99398 | V/V | ff_wcs | 0.99398 | 0.99398 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99398 | V/V | ff_wcs | 0.99398 | 0.99398 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 72 | uV | ff_wcs | 72 | 72 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.438 | deg | ff_wcs | 83.438 | 83.438 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.489 | deg | ff_wcs | 64.489 | 64.489 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.3258 | mV | ff_wcs | 1.3258 | 1.3258 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.2527 | ns | ff_wcs | 1.2527 | 1.2527 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.058 | dB | ff_wcs | 51.058 | 51.058 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 88.683 | mV | ff_wcs | 88.683 | 88.683 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5351 | V | ff_wcs | 1.5351 | 1.5351 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9931 | V/V | sf_hot | 0.9931 | 0.9931 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9931 | V/V | sf_hot | 0.9931 | 0.9931 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 19.3 | uV | sf_hot | 19.3 | 19.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.305 | deg | sf_hot | 83.305 | 83.305 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 67.698 | deg | sf_hot | 67.698 | 67.698 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.6399 | mV | sf_hot | 1.6399 | 1.6399 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7415 | ns | sf_hot | 1.7415 | 1.7415 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.065 | dB | sf_hot | 49.065 | 49.065 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 54.832 | mV | sf_hot | 54.832 | 54.832 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3455 | V | sf_hot | 1.3455 | 1.3455 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9935 | V/V | fs_hot | 0.9935 | 0.9935 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9935 | V/V | fs_hot | 0.9935 | 0.9935 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 30.3 | uV | fs_hot | 30.3 | 30.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.267 | deg | fs_hot | 83.267 | 83.267 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.892 | deg | fs_hot | 66.892 | 66.892 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.3806 | mV | fs_hot | 2.3806 | 2.3806 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7035 | ns | fs_hot | 1.7035 | 1.7035 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.549 | dB | fs_hot | 49.549 | 49.549 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 46.313 | mV | fs_hot | 46.313 | 46.313 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3364 | V | fs_hot | 1.3364 | 1.3364 | met on the schematic |
