Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit ee2b60f, run on 2026-12-24, benches ota, startup, bootsw, por, loop, phases, hold.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9996 | V/V | ss_cold temp=85.0 | 0.9996 | 0.9996 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9996 | V/V | ss_cold temp=85.0 | 0.9996 | 0.9996 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 9.5 | uV | ss_cold temp=85.0 | 9.5 | 9.5 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.523 | deg | ss_cold temp=85.0 | 83.523 | 83.523 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 68.409 | deg | ss_cold temp=85.0 | 68.409 | 68.409 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 4.0584 | mV | ss_cold temp=85.0 | 4.0584 | 4.0584 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.9798 | ns | ss_cold temp=85.0 | 1.9798 | 1.9798 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 73.083 | dB | ss_cold temp=85.0 | 73.083 | 73.083 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 68.752 | mV | ss_cold temp=85.0 | 68.752 | 68.752 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 68.752 | mV | ss_cold temp=85.0 vdd=1.08 | 68.752 | 68.752 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2941 | V | ss_cold temp=85.0 | 1.2941 | 1.2941 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 28.665 | us | ss_cold temp=85.0 | 28.665 | 28.665 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 39.704 | us | ss_cold temp=85.0 | 39.704 | 39.704 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 28.665 | us | ss_cold temp=85.0 | 28.665 | 28.665 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 39.704 | us | ss_cold temp=85.0 | 39.704 | 39.704 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50451 | nA | ss_cold temp=85.0 | 0.50451 | 0.50451 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99968 | V/V | ff_hot temp=-40.0 | 0.99968 | 0.99968 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99968 | V/V | ff_hot temp=-40.0 | 0.99968 | 0.99968 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 0.3 | uV | ff_hot temp=-40.0 | 0.3 | 0.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.209 | deg | ff_hot temp=-40.0 | 82.209 | 82.209 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 61.341 | deg | ff_hot temp=-40.0 | 61.341 | 61.341 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.8312 | mV | ff_hot temp=-40.0 | 3.8312 | 3.8312 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 0.9329 | ns | ff_hot temp=-40.0 | 0.9329 | 0.9329 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 76.013 | dB | ff_hot temp=-40.0 | 76.013 | 76.013 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 128.53 | mV | ff_hot temp=-40.0 | 128.53 | 128.53 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 77.85 | mV | ff_hot temp=-40.0 vdd=1.08 | 77.85 | 77.85 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 6.0928 | us | ff_hot temp=-40.0 | 6.0928 | 6.0928 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 11.637 | us | ff_hot temp=-40.0 | 11.637 | 11.637 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 6.0928 | us | ff_hot temp=-40.0 | 6.0928 | 6.0928 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 11.637 | us | ff_hot temp=-40.0 | 11.637 | 11.637 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 1.0769 | nA | ff_hot temp=-40.0 | 1.0769 | 1.0769 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99969 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99969 | 0.99969 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99969 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99969 | 0.99969 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 6.1 | uV | ff_hot temp=-40.0 vdd=1.08 | 6.1 | 6.1 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.46 | deg | ff_hot temp=-40.0 vdd=1.08 | 82.46 | 82.46 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.367 | deg | ff_hot temp=-40.0 vdd=1.08 | 64.367 | 64.367 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.7917 | mV | ff_hot temp=-40.0 vdd=1.08 | 3.7917 | 3.7917 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.2057 | ns | ff_hot temp=-40.0 vdd=1.08 | 1.2057 | 1.2057 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.573 | dB | ff_hot temp=-40.0 vdd=1.08 | 75.573 | 75.573 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 77.85 | mV | ff_hot temp=-40.0 vdd=1.08 | 77.85 | 77.85 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 77.85 | mV | ff_hot temp=-40.0 vdd=1.08 | 77.85 | 77.85 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 2.6168 | us | ff_hot temp=-40.0 vdd=1.08 | 2.6168 | 2.6168 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 15.244 | us | ff_hot temp=-40.0 vdd=1.08 | 15.244 | 15.244 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 2.6168 | us | ff_hot temp=-40.0 vdd=1.08 | 2.6168 | 2.6168 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 15.244 | us | ff_hot temp=-40.0 vdd=1.08 | 15.244 | 15.244 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50813 | nA | ff_hot temp=-40.0 vdd=1.08 | 0.50813 | 0.50813 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99953 | V/V | ff_hot vdd=1.08 | 0.99953 | 0.99953 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99953 | V/V | ff_hot vdd=1.08 | 0.99953 | 0.99953 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 13.6 | uV | ff_hot vdd=1.08 | 13.6 | 13.6 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 81.804 | deg | ff_hot vdd=1.08 | 81.804 | 81.804 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.066 | deg | ff_hot vdd=1.08 | 63.066 | 63.066 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.5699 | mV | ff_hot vdd=1.08 | 2.5699 | 2.5699 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.6016 | ns | ff_hot vdd=1.08 | 1.6016 | 1.6016 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 71.32 | dB | ff_hot vdd=1.08 | 71.32 | 71.32 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 79.602 | mV | ff_hot vdd=1.08 | 79.602 | 79.602 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 79.602 | mV | ff_hot vdd=1.08 | 79.602 | 79.602 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 6.4989 | us | ff_hot vdd=1.08 | 6.4989 | 6.4989 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 20.769 | us | ff_hot vdd=1.08 | 20.769 | 20.769 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 2.6168 | us | ff_hot temp=-40 vdd=1.08 | 2.6168 | 2.6168 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 20.769 | us | ff_hot temp=85 vdd=1.08 | 20.769 | 20.769 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 10.21 | nA | ff_hot vdd=1.08 | 10.21 | 10.21 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9997 | V/V | ss_bcs | 0.9997 | 0.9997 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9997 | V/V | ss_bcs | 0.9997 | 0.9997 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 3.7 | uV | ss_bcs | 3.7 | 3.7 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.736 | deg | ss_bcs | 82.736 | 82.736 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 74.725 | deg | ss_bcs | 74.725 | 74.725 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 4.335 | mV | ss_bcs | 4.335 | 4.335 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.486 | ns | ss_bcs | 1.486 | 1.486 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.557 | dB | ss_bcs | 75.557 | 75.557 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 78.144 | mV | ss_bcs | 78.144 | 78.144 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 78.144 | mV | ss_bcs vdd=1.08 | 78.144 | 78.144 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 12.925 | us | ss_bcs | 12.925 | 12.925 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 22.901 | us | ss_bcs | 22.901 | 22.901 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 12.925 | us | ss_bcs temp=-40 | 12.925 | 12.925 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 32.616 | us | ss_bcs temp=85 | 32.616 | 32.616 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.24957 | nA | ss_bcs | 0.24957 | 0.24957 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99962 | V/V | ff_wcs | 0.99962 | 0.99962 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99962 | V/V | ff_wcs | 0.99962 | 0.99962 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 2.2 | uV | ff_wcs | 2.2 | 2.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.171 | deg | ff_wcs | 83.171 | 83.171 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.412 | deg | ff_wcs | 63.412 | 63.412 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.4622 | mV | ff_wcs | 3.4622 | 3.4622 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.2793 | ns | ff_wcs | 1.2793 | 1.2793 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 74.022 | dB | ff_wcs | 74.022 | 74.022 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 119.53 | mV | ff_wcs | 119.53 | 119.53 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 67.895 | mV | ff_wcs vdd=1.08 | 67.895 | 67.895 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 14.213 | us | ff_wcs | 14.213 | 14.213 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 19.933 | us | ff_wcs | 19.933 | 19.933 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 9.545 | us | ff_wcs temp=-40 | 9.545 | 9.545 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 19.933 | us | ff_wcs temp=85 | 19.933 | 19.933 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 12.805 | nA | ff_wcs | 12.805 | 12.805 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99946 | V/V | sf_hot | 0.99946 | 0.99946 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99946 | V/V | sf_hot | 0.99946 | 0.99946 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 7.3 | uV | sf_hot | 7.3 | 7.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.753 | deg | sf_hot | 82.753 | 82.753 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.902 | deg | sf_hot | 65.902 | 65.902 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.6639 | mV | sf_hot | 2.6639 | 2.6639 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7869 | ns | sf_hot | 1.7869 | 1.7869 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 70.168 | dB | sf_hot | 70.168 | 70.168 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 76.41 | mV | sf_hot | 76.41 | 76.41 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 76.41 | mV | sf_hot vdd=1.08 | 76.41 | 76.41 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 14.015 | us | sf_hot | 14.015 | 14.015 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 27.146 | us | sf_hot | 27.146 | 27.146 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 7.5439 | us | sf_hot temp=-40 | 7.5439 | 7.5439 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 27.146 | us | sf_hot temp=85 | 27.146 | 27.146 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 2.1862 | nA | sf_hot | 2.1862 | 2.1862 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99965 | V/V | fs_hot | 0.99965 | 0.99965 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99965 | V/V | fs_hot | 0.99965 | 0.99965 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 4.9 | uV | fs_hot | 4.9 | 4.9 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.74 | deg | fs_hot | 82.74 | 82.74 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.783 | deg | fs_hot | 64.783 | 64.783 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.6366 | mV | fs_hot | 3.6366 | 3.6366 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7582 | ns | fs_hot | 1.7582 | 1.7582 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 73.766 | dB | fs_hot | 73.766 | 73.766 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 70.275 | mV | fs_hot | 70.275 | 70.275 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 70.275 | mV | fs_hot vdd=1.08 | 70.275 | 70.275 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 19.086 | us | fs_hot | 19.086 | 19.086 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 30.705 | us | fs_hot | 30.705 | 30.705 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 11.036 | us | fs_hot temp=-40 | 11.036 | 11.036 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 30.705 | us | fs_hot temp=85 | 30.705 | 30.705 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 3.0654 | nA | fs_hot | 3.0654 | 3.0654 | met on the schematic |
