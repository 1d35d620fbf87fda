Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit b5fd957 with uncommitted changes, run on 2026-12-23, benches ota, startup, bootsw, loop, noise.

As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 99.634 | uV | ss_cold temp=85.0 | 99.634 | 99.634 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.864 | deg | ss_cold temp=85.0 | 84.864 | 84.864 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 67.602 | deg | ss_cold temp=85.0 | 67.602 | 67.602 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_cold temp=85.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.153 | dB | ss_cold temp=85.0 | 48.153 | 48.153 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 99.634 | uV | ss_cold temp=85.0 | 99.634 | 99.634 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 99.634 | uV | ss_cold temp=85.0 | 99.634 | 99.634 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2941 | V | ss_cold temp=85.0 | 1.2941 | 1.2941 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 92.852 | uV | ff_hot temp=-40.0 | 92.852 | 92.852 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.427 | deg | ff_hot temp=-40.0 | 83.427 | 83.427 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 62.246 | deg | ff_hot temp=-40.0 | 62.246 | 62.246 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.865 | dB | ff_hot temp=-40.0 | 51.865 | 51.865 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 92.852 | uV | ff_hot temp=-40.0 | 92.852 | 92.852 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 92.852 | uV | ff_hot temp=-40.0 | 92.852 | 92.852 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.4264 | V | ff_hot temp=-40.0 | 1.4264 | 1.4264 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 92.737 | uV | ff_hot temp=-40.0 vdd=1.08 | 92.737 | 92.737 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.723 | deg | ff_hot temp=-40.0 vdd=1.08 | 83.723 | 83.723 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 63.67 | deg | ff_hot temp=-40.0 vdd=1.08 | 63.67 | 63.67 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot temp=-40.0 vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 50.85 | dB | ff_hot temp=-40.0 vdd=1.08 | 50.85 | 50.85 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 92.737 | uV | ff_hot temp=-40.0 vdd=1.08 | 92.737 | 92.737 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 92.737 | uV | ff_hot temp=-40.0 vdd=1.08 | 92.737 | 92.737 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2519 | V | ff_hot temp=-40.0 vdd=1.08 | 1.2519 | 1.2519 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 114.23 | uV | ff_hot temp=85 vdd=1.08 | 104.73 | 114.23 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.446 | deg | ff_hot vdd=1.08 | 83.446 | 83.446 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 64.884 | deg | ff_hot vdd=1.08 | 64.884 | 64.884 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_hot vdd=1.08 | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 46.706 | dB | ff_hot vdd=1.08 | 46.706 | 46.706 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 114.23 | uV | ff_hot temp=85 vdd=1.08 | 114.23 | 114.23 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 114.23 | uV | ff_hot temp=85 vdd=1.08 | 114.23 | 114.23 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3142 | V | ff_hot vdd=1.08 | 1.3142 | 1.3142 | met on the schematic |

ss at -40 C and 1.08 V, resistors and capacitors bcs (ss_bcs)
-------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 113.64 | uV | ss_bcs temp=85 | 104.16 | 113.64 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 83.866 | deg | ss_bcs | 83.866 | 83.866 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 72.861 | deg | ss_bcs | 72.861 | 72.861 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ss_bcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 51.059 | dB | ss_bcs | 51.059 | 51.059 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 113.64 | uV | ss_bcs temp=85 | 113.64 | 113.64 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 113.64 | uV | ss_bcs temp=85 | 113.64 | 113.64 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2595 | V | ss_bcs | 1.2595 | 1.2595 | met on the schematic |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 100.05 | uV | ff_wcs temp=85 | 91.695 | 100.05 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.518 | deg | ff_wcs | 84.518 | 84.518 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.488 | deg | ff_wcs | 65.488 | 65.488 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | ff_wcs | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 49.549 | dB | ff_wcs | 49.549 | 49.549 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 100.05 | uV | ff_wcs temp=85 | 100.05 | 100.05 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 100.05 | uV | ff_wcs temp=85 | 100.05 | 100.05 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.5277 | V | ff_wcs | 1.5277 | 1.5277 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 106.33 | uV | sf_hot temp=85 | 97.447 | 106.33 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.212 | deg | sf_hot | 84.212 | 84.212 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.835 | deg | sf_hot | 65.835 | 65.835 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | sf_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 47.518 | dB | sf_hot | 47.518 | 47.518 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 106.33 | uV | sf_hot temp=85 | 106.33 | 106.33 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 106.33 | uV | sf_hot temp=85 | 106.33 | 106.33 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.2853 | V | sf_hot | 1.2853 | 1.2853 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 1.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Input-referred noise (estimate: 2kT/C plus hold-phase .noise) | at most 120 | 106.09 | uV | fs_hot temp=85 | 97.209 | 106.09 | met on the schematic |
   | Phase margin of the hold feedback loop | at least 55 | 84.195 | deg | fs_hot | 84.195 | 84.195 | met on the schematic |
   | Phase margin of the common-mode feedback loop | at least 45 | 65.538 | deg | fs_hot | 65.538 | 65.538 | met on the schematic |
   | Bias current after a slow supply ramp over that after a power-down release | at least 0.95, at most 1.05 | 1 | A/A | fs_hot | 1 | 1 | met on the schematic |
   | OTA differential gain, lowest over the 0.4 to 0.8 V output swing | at least 62 | 48.014 | dB | fs_hot | 48.014 | 48.014 | missed on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ss at 85 C | at most 120 | 106.09 | uV | fs_hot temp=85 | 106.09 | 106.09 | met on the schematic |
   | Input-referred noise (2kT(Cs + Cp)/Cs^2 plus hold-phase .noise), ff at 85 C | at most 120 | 106.09 | uV | fs_hot temp=85 | 106.09 | 106.09 | met on the schematic |
   | Largest gate-source voltage of a bootstrapped-switch device (the kit's rating) | at most 1.65 | 1.3303 | V | fs_hot | 1.3303 | 1.3303 | met on the schematic |
