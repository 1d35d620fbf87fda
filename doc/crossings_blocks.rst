Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit ee2b60f, run on 2026-12-24, benches ota, startup, bootsw, loop, noise.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 101.2 | uV | ss_cold temp=85.0 | 101.2 | 101.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.523 | deg | ss_cold temp=85.0 | 83.523 | 83.523 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 68.409 | deg | ss_cold temp=85.0 | 68.409 | 68.409 | met on the schematic |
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
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 93.331 | uV | ff_hot temp=-40.0 | 93.331 | 93.331 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.209 | deg | ff_hot temp=-40.0 | 82.209 | 82.209 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 61.341 | deg | ff_hot temp=-40.0 | 61.341 | 61.341 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 76.013 | dB | ff_hot temp=-40.0 | 76.013 | 76.013 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 93.331 | uV | ff_hot temp=-40.0 | 93.331 | 93.331 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 93.331 | uV | ff_hot temp=-40.0 | 93.331 | 93.331 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 93.148 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.148 | 93.148 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.46 | deg | ff_hot temp=-40.0 vdd=1.08 | 82.46 | 82.46 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.367 | deg | ff_hot temp=-40.0 vdd=1.08 | 64.367 | 64.367 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.573 | dB | ff_hot temp=-40.0 vdd=1.08 | 75.573 | 75.573 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 93.148 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.148 | 93.148 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 93.148 | uV | ff_hot temp=-40.0 vdd=1.08 | 93.148 | 93.148 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 114.75 | uV | ff_hot temp=85 vdd=1.08 | 105.22 | 114.75 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 81.804 | deg | ff_hot vdd=1.08 | 81.804 | 81.804 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.066 | deg | ff_hot vdd=1.08 | 63.066 | 63.066 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 71.32 | dB | ff_hot vdd=1.08 | 71.32 | 71.32 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 114.75 | uV | ff_hot temp=85 vdd=1.08 | 114.75 | 114.75 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.75 | uV | ff_hot temp=85 vdd=1.08 | 114.75 | 114.75 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 114.65 | uV | ss_bcs temp=85 | 105.08 | 114.65 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.736 | deg | ss_bcs | 82.736 | 82.736 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 74.725 | deg | ss_bcs | 74.725 | 74.725 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 75.557 | dB | ss_bcs | 75.557 | 75.557 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 114.65 | uV | ss_bcs temp=85 | 114.65 | 114.65 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.65 | uV | ss_bcs temp=85 | 114.65 | 114.65 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 101.02 | uV | ff_wcs temp=85 | 92.501 | 101.02 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.171 | deg | ff_wcs | 83.171 | 83.171 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.412 | deg | ff_wcs | 63.412 | 63.412 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 74.022 | dB | ff_wcs | 74.022 | 74.022 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 101.02 | uV | ff_wcs temp=85 | 101.02 | 101.02 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 101.02 | uV | ff_wcs temp=85 | 101.02 | 101.02 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 107.35 | uV | sf_hot temp=85 | 98.329 | 107.35 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.753 | deg | sf_hot | 82.753 | 82.753 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.902 | deg | sf_hot | 65.902 | 65.902 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 70.168 | dB | sf_hot | 70.168 | 70.168 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 107.35 | uV | sf_hot temp=85 | 107.35 | 107.35 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 107.35 | uV | sf_hot temp=85 | 107.35 | 107.35 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 107.2 | uV | fs_hot temp=85 | 98.158 | 107.2 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.74 | deg | fs_hot | 82.74 | 82.74 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.783 | deg | fs_hot | 64.783 | 64.783 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 73.766 | dB | fs_hot | 73.766 | 73.766 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 107.2 | uV | fs_hot temp=85 | 107.2 | 107.2 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 107.2 | uV | fs_hot temp=85 | 107.2 | 107.2 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
