Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit d0b34ac, run on 2026-12-23, benches ota, startup, bootsw, loop, noise.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 99.054 | uV | ss_cold temp=85.0 | 99.054 | 99.054 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.157 | deg | ss_cold temp=85.0 | 84.157 | 84.157 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 67.642 | deg | ss_cold temp=85.0 | 67.642 | 67.642 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.153 | dB | ss_cold temp=85.0 | 48.153 | 48.153 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 99.054 | uV | ss_cold temp=85.0 | 99.054 | 99.054 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 99.054 | uV | ss_cold temp=85.0 | 99.054 | 99.054 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2941 | V | ss_cold temp=85.0 | 1.2941 | 1.2941 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 91.843 | uV | ff_hot temp=-40.0 | 91.843 | 91.843 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.737 | deg | ff_hot temp=-40.0 | 82.737 | 82.737 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.095 | deg | ff_hot temp=-40.0 | 63.095 | 63.095 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.865 | dB | ff_hot temp=-40.0 | 51.865 | 51.865 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 91.843 | uV | ff_hot temp=-40.0 | 91.843 | 91.843 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 91.843 | uV | ff_hot temp=-40.0 | 91.843 | 91.843 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 91.74 | uV | ff_hot temp=-40.0 vdd=1.08 | 91.74 | 91.74 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.034 | deg | ff_hot temp=-40.0 vdd=1.08 | 83.034 | 83.034 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.995 | deg | ff_hot temp=-40.0 vdd=1.08 | 63.995 | 63.995 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 50.85 | dB | ff_hot temp=-40.0 vdd=1.08 | 50.85 | 50.85 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 91.74 | uV | ff_hot temp=-40.0 vdd=1.08 | 91.74 | 91.74 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 91.74 | uV | ff_hot temp=-40.0 vdd=1.08 | 91.74 | 91.74 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 113.12 | uV | ff_hot temp=85 vdd=1.08 | 103.68 | 113.12 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 82.717 | deg | ff_hot vdd=1.08 | 82.717 | 82.717 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.479 | deg | ff_hot vdd=1.08 | 65.479 | 65.479 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 46.706 | dB | ff_hot vdd=1.08 | 46.706 | 46.706 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 113.12 | uV | ff_hot temp=85 vdd=1.08 | 113.12 | 113.12 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 113.12 | uV | ff_hot temp=85 vdd=1.08 | 113.12 | 113.12 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 112.76 | uV | ss_bcs temp=85 | 103.31 | 112.76 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.145 | deg | ss_bcs | 83.145 | 83.145 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 72.905 | deg | ss_bcs | 72.905 | 72.905 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.059 | dB | ss_bcs | 51.059 | 51.059 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 112.76 | uV | ss_bcs temp=85 | 112.76 | 112.76 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 112.76 | uV | ss_bcs temp=85 | 112.76 | 112.76 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 99.3 | uV | ff_wcs temp=85 | 90.973 | 99.3 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.834 | deg | ff_wcs | 83.834 | 83.834 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.087 | deg | ff_wcs | 66.087 | 66.087 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.55 | dB | ff_wcs | 49.55 | 49.55 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 99.3 | uV | ff_wcs temp=85 | 99.3 | 99.3 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 99.3 | uV | ff_wcs temp=85 | 99.3 | 99.3 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 105.47 | uV | sf_hot temp=85 | 96.632 | 105.47 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.49 | deg | sf_hot | 83.49 | 83.49 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 66.097 | deg | sf_hot | 66.097 | 66.097 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 47.518 | dB | sf_hot | 47.518 | 47.518 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 105.47 | uV | sf_hot temp=85 | 105.47 | 105.47 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 105.47 | uV | sf_hot temp=85 | 105.47 | 105.47 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 105.33 | uV | fs_hot temp=85 | 96.484 | 105.33 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.485 | deg | fs_hot | 83.485 | 83.485 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.95 | deg | fs_hot | 65.95 | 65.95 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.014 | dB | fs_hot | 48.014 | 48.014 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 105.33 | uV | fs_hot temp=85 | 105.33 | 105.33 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 105.33 | uV | fs_hot temp=85 | 105.33 | 105.33 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
