Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit b22d91d, run on 2026-12-24, benches por.

As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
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
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 19.086 | us | fs_hot | 19.086 | 19.086 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 30.705 | us | fs_hot | 30.705 | 30.705 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 11.036 | us | fs_hot temp=-40 | 11.036 | 11.036 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 30.705 | us | fs_hot temp=85 | 30.705 | 30.705 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 3.0654 | nA | fs_hot | 3.0654 | 3.0654 | met on the schematic |
