Crossings
=========

The shortest bench of each block was run once at each crossing that the specification's ranges
allow, outside CI, by ``make crossings`` (tools/crossings.py). Each table below is the signoff table of
that case. Run: commit 642665d, run on 2026-12-22, benches por.

As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'.

ss at 85 C and 1.08 V (ss_cold temp=85)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 28.274 | us | ss_cold temp=85.0 | 28.274 | 28.274 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 39.306 | us | ss_cold temp=85.0 | 39.306 | 39.306 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 28.274 | us | ss_cold temp=85.0 | 28.274 | 28.274 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 39.306 | us | ss_cold temp=85.0 | 39.306 | 39.306 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50372 | nA | ss_cold temp=85.0 | 0.50372 | 0.50372 | met on the schematic |

ff at -40 C and 1.32 V (ff_hot temp=-40)
----------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 5.9868 | us | ff_hot temp=-40.0 | 5.9868 | 5.9868 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 11.557 | us | ff_hot temp=-40.0 | 11.557 | 11.557 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 5.9868 | us | ff_hot temp=-40.0 | 5.9868 | 5.9868 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 11.557 | us | ff_hot temp=-40.0 | 11.557 | 11.557 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 1.0768 | nA | ff_hot temp=-40.0 | 1.0768 | 1.0768 | met on the schematic |

ff at -40 C and 1.08 V (ff_hot temp=-40 vdd=1.08)
-------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 2.4831 | us | ff_hot temp=-40.0 vdd=1.08 | 2.4831 | 2.4831 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 15.112 | us | ff_hot temp=-40.0 vdd=1.08 | 15.112 | 15.112 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 2.4831 | us | ff_hot temp=-40.0 vdd=1.08 | 2.4831 | 2.4831 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 15.112 | us | ff_hot temp=-40.0 vdd=1.08 | 15.112 | 15.112 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 0.50803 | nA | ff_hot temp=-40.0 vdd=1.08 | 0.50803 | 0.50803 | met on the schematic |

ff at 85 C and 1.08 V (ff_hot vdd=1.08)
---------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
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
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 |  | us |  |  |  | not measured |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 32.296 | us | ss_bcs temp=85 | 32.296 | 32.296 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 |  | nA |  |  |  | not measured |

ff at 85 C and 1.32 V, resistors and capacitors wcs (ff_wcs)
------------------------------------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 14.063 | us | ff_wcs | 14.063 | 14.063 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 19.795 | us | ff_wcs | 19.795 | 19.795 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 9.445 | us | ff_wcs temp=-40 | 9.445 | 9.445 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 19.795 | us | ff_wcs temp=85 | 19.795 | 19.795 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 12.805 | nA | ff_wcs | 12.805 | 12.805 | met on the schematic |

sf at 85 C and 1.08 V (sf_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 13.792 | us | sf_hot | 13.792 | 13.792 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 26.926 | us | sf_hot | 26.926 | 26.926 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 7.3016 | us | sf_hot temp=-40 | 7.3016 | 7.3016 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 26.926 | us | sf_hot temp=85 | 26.926 | 26.926 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 2.186 | nA | sf_hot | 2.186 | 2.186 | met on the schematic |

fs at 85 C and 1.08 V (fs_hot)
------------------------------

signoff sim exited with 0.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, shortest | at least 2 | 18.843 | us | fs_hot | 18.843 | 18.843 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, 1 ns and 50 us ramps, longest | at most 100 | 30.465 | us | fs_hot | 30.465 | 30.465 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, shortest, ff at -40 C and 1.32 V | at least 2 | 10.75 | us | fs_hot temp=-40 | 10.75 | 10.75 | met on the schematic |
   | Power-on reset held after the supply reaches 1.08 V, longest, ss at 85 C and 1.08 V | at most 100 | 30.465 | us | fs_hot temp=85 | 30.465 | 30.465 | met on the schematic |
   | Power-on reset cell supply current once settled | at most 100 | 3.065 | nA | fs_hot | 3.065 | 3.065 | met on the schematic |
