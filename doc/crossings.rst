Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit b5fd957 with uncommitted changes, run on 2026-12-23, benches ota, startup, bootsw, por, loop, phases, hold.

As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99316 | V/V | ss_cold temp=85.0 | 0.99316 | 0.99316 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99316 | V/V | ss_cold temp=85.0 | 0.99316 | 0.99316 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 55.4 | uV | ss_cold temp=85.0 | 55.4 | 55.4 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.864 | deg | ss_cold temp=85.0 | 84.864 | 84.864 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 67.602 | deg | ss_cold temp=85.0 | 67.602 | 67.602 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.4122 | mV | ss_cold temp=85.0 | 3.4122 | 3.4122 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.96 | ns | ss_cold temp=85.0 | 1.96 | 1.96 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.153 | dB | ss_cold temp=85.0 | 48.153 | 48.153 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 73.536 | mV | ss_cold temp=85.0 | 73.536 | 73.536 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 73.536 | mV | ss_cold temp=85.0 vdd=1.08 | 73.536 | 73.536 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99451 | V/V | ff_hot temp=-40.0 | 0.99451 | 0.99451 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99451 | V/V | ff_hot temp=-40.0 | 0.99451 | 0.99451 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 0.2 | uV | ff_hot temp=-40.0 | 0.2 | 0.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.427 | deg | ff_hot temp=-40.0 | 83.427 | 83.427 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 62.246 | deg | ff_hot temp=-40.0 | 62.246 | 62.246 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.3368 | mV | ff_hot temp=-40.0 | 1.3368 | 1.3368 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 0.9261 | ns | ff_hot temp=-40.0 | 0.9261 | 0.9261 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.865 | dB | ff_hot temp=-40.0 | 51.865 | 51.865 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 131.81 | mV | ff_hot temp=-40.0 | 131.81 | 131.81 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 82.102 | mV | ff_hot temp=-40.0 vdd=1.08 | 82.102 | 82.102 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99439 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99439 | 0.99439 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99439 | V/V | ff_hot temp=-40.0 vdd=1.08 | 0.99439 | 0.99439 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 8.7 | uV | ff_hot temp=-40.0 vdd=1.08 | 8.7 | 8.7 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.723 | deg | ff_hot temp=-40.0 vdd=1.08 | 83.723 | 83.723 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.67 | deg | ff_hot temp=-40.0 vdd=1.08 | 63.67 | 63.67 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.5859 | mV | ff_hot temp=-40.0 vdd=1.08 | 2.5859 | 2.5859 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.1947 | ns | ff_hot temp=-40.0 vdd=1.08 | 1.1947 | 1.1947 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 50.85 | dB | ff_hot temp=-40.0 vdd=1.08 | 50.85 | 50.85 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 82.102 | mV | ff_hot temp=-40.0 vdd=1.08 | 82.102 | 82.102 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 82.102 | mV | ff_hot temp=-40.0 vdd=1.08 | 82.102 | 82.102 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9922 | V/V | ff_hot vdd=1.08 | 0.9922 | 0.9922 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9922 | V/V | ff_hot vdd=1.08 | 0.9922 | 0.9922 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 11.6 | uV | ff_hot vdd=1.08 | 11.6 | 11.6 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.446 | deg | ff_hot vdd=1.08 | 83.446 | 83.446 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.884 | deg | ff_hot vdd=1.08 | 64.884 | 64.884 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.2717 | mV | ff_hot vdd=1.08 | 1.2717 | 1.2717 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.5904 | ns | ff_hot vdd=1.08 | 1.5904 | 1.5904 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 46.706 | dB | ff_hot vdd=1.08 | 46.706 | 46.706 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 81.736 | mV | ff_hot vdd=1.08 | 81.736 | 81.736 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 81.736 | mV | ff_hot vdd=1.08 | 81.736 | 81.736 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99443 | V/V | ss_bcs | 0.99443 | 0.99443 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99443 | V/V | ss_bcs | 0.99443 | 0.99443 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 5.4 | uV | ss_bcs | 5.4 | 5.4 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.866 | deg | ss_bcs | 83.866 | 83.866 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 72.861 | deg | ss_bcs | 72.861 | 72.861 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 3.4521 | mV | ss_bcs | 3.4521 | 3.4521 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.466 | ns | ss_bcs | 1.466 | 1.466 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.059 | dB | ss_bcs | 51.059 | 51.059 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 85.384 | mV | ss_bcs | 85.384 | 85.384 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 85.384 | mV | ss_bcs vdd=1.08 | 85.384 | 85.384 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99369 | V/V | ff_wcs | 0.99369 | 0.99369 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99369 | V/V | ff_wcs | 0.99369 | 0.99369 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 13 | uV | ff_wcs | 13 | 13 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.518 | deg | ff_wcs | 84.518 | 84.518 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.488 | deg | ff_wcs | 65.488 | 65.488 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.9804 | mV | ff_wcs | 0.9804 | 0.9804 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.2718 | ns | ff_wcs | 1.2718 | 1.2718 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.549 | dB | ff_wcs | 49.549 | 49.549 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 122.01 | mV | ff_wcs | 122.01 | 122.01 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 71.252 | mV | ff_wcs vdd=1.08 | 71.252 | 71.252 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99262 | V/V | sf_hot | 0.99262 | 0.99262 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99262 | V/V | sf_hot | 0.99262 | 0.99262 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 0.8 | uV | sf_hot | 0.8 | 0.8 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.212 | deg | sf_hot | 84.212 | 84.212 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.835 | deg | sf_hot | 65.835 | 65.835 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.0918 | mV | sf_hot | 2.0918 | 2.0918 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7736 | ns | sf_hot | 1.7736 | 1.7736 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 47.518 | dB | sf_hot | 47.518 | 47.518 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 79.673 | mV | sf_hot | 79.673 | 79.673 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 79.673 | mV | sf_hot vdd=1.08 | 79.673 | 79.673 | met on the schematic |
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
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99308 | V/V | fs_hot | 0.99308 | 0.99308 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99308 | V/V | fs_hot | 0.99308 | 0.99308 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 4.3 | uV | fs_hot | 4.3 | 4.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.195 | deg | fs_hot | 84.195 | 84.195 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.538 | deg | fs_hot | 65.538 | 65.538 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.8599 | mV | fs_hot | 2.8599 | 2.8599 | met on the schematic |
   | Lead of the advanced phase over the input-switch phase | at least 0 | 1.7419 | ns | fs_hot | 1.7419 | 1.7419 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.014 | dB | fs_hot | 48.014 | 48.014 | missed on the schematic |
   | Lowest summing-node voltage after the flip, full scale (S_bp gate at 0 V) | at least 0 | 72.853 | mV | fs_hot | 72.853 | 72.853 | met on the schematic |
   | Lowest summing-node voltage after the flip, full scale, ff at 85 C and 1.08 V | at least 0 | 72.853 | mV | fs_hot vdd=1.08 | 72.853 | 72.853 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 18.843 | us | fs_hot | 18.843 | 18.843 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 30.465 | us | fs_hot | 30.465 | 30.465 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 10.75 | us | fs_hot temp=-40 | 10.75 | 10.75 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 30.465 | us | fs_hot temp=85 | 30.465 | 30.465 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 3.065 | nA | fs_hot | 3.065 | 3.065 | met on the schematic |
