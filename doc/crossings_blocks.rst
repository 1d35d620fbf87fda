Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit a70cb9c, run on 2026-12-24, benches ota, startup, bootsw, loop, noise.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 101.2 | uV | ss_cold temp=85.0 | 101.2 | 101.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.521 | deg | ss_cold temp=85.0 | 83.521 | 83.521 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 68.468 | deg | ss_cold temp=85.0 | 68.468 | 68.468 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 73.083 | dB | ss_cold temp=85.0 | 73.083 | 73.083 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 101.2 | uV | ss_cold temp=85.0 | 101.2 | 101.2 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 101.2 | uV | ss_cold temp=85.0 | 101.2 | 101.2 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2941 | V | ss_cold temp=85.0 | 1.2941 | 1.2941 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 93.394 | uV | ff_hot temp=-40.0 | 93.394 | 93.394 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.206 | deg | ff_hot temp=-40.0 | 82.206 | 82.206 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 61.382 | deg | ff_hot temp=-40.0 | 61.382 | 61.382 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 76.013 | dB | ff_hot temp=-40.0 | 76.013 | 76.013 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 93.394 | uV | ff_hot temp=-40.0 | 93.394 | 93.394 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 93.394 | uV | ff_hot temp=-40.0 | 93.394 | 93.394 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 93.155 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.155 | 93.155 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.457 | deg | ff_hot temp=-40.0 vdd=1.08 | 82.457 | 82.457 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.428 | deg | ff_hot temp=-40.0 vdd=1.08 | 64.428 | 64.428 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.573 | dB | ff_hot temp=-40.0 vdd=1.08 | 75.573 | 75.573 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 93.155 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.155 | 93.155 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 93.155 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.155 | 93.155 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 114.76 | uV | ff_hot temp=85 vdd=1.08 | 105.23 | 114.76 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 81.801 | deg | ff_hot vdd=1.08 | 81.801 | 81.801 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.128 | deg | ff_hot vdd=1.08 | 63.128 | 63.128 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 71.32 | dB | ff_hot vdd=1.08 | 71.32 | 71.32 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 114.76 | uV | ff_hot temp=85 vdd=1.08 | 114.76 | 114.76 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.76 | uV | ff_hot temp=85 vdd=1.08 | 114.76 | 114.76 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 114.66 | uV | ss_bcs temp=85 | 105.09 | 114.66 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.733 | deg | ss_bcs | 82.733 | 82.733 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 74.754 | deg | ss_bcs | 74.754 | 74.754 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.557 | dB | ss_bcs | 75.557 | 75.557 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 114.66 | uV | ss_bcs temp=85 | 114.66 | 114.66 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.66 | uV | ss_bcs temp=85 | 114.66 | 114.66 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 101.03 | uV | ff_wcs temp=85 | 92.506 | 101.03 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.169 | deg | ff_wcs | 83.169 | 83.169 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.449 | deg | ff_wcs | 63.449 | 63.449 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 74.022 | dB | ff_wcs | 74.022 | 74.022 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 101.03 | uV | ff_wcs temp=85 | 101.03 | 101.03 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 101.03 | uV | ff_wcs temp=85 | 101.03 | 101.03 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 107.36 | uV | sf_hot temp=85 | 98.335 | 107.36 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.751 | deg | sf_hot | 82.751 | 82.751 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.964 | deg | sf_hot | 65.964 | 65.964 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 70.168 | dB | sf_hot | 70.168 | 70.168 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 107.36 | uV | sf_hot temp=85 | 107.36 | 107.36 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 107.36 | uV | sf_hot temp=85 | 107.36 | 107.36 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 107.2 | uV | fs_hot temp=85 | 98.164 | 107.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.738 | deg | fs_hot | 82.738 | 82.738 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.845 | deg | fs_hot | 64.845 | 64.845 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 73.766 | dB | fs_hot | 73.766 | 73.766 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 107.2 | uV | fs_hot temp=85 | 107.2 | 107.2 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 107.2 | uV | fs_hot temp=85 | 107.2 | 107.2 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
