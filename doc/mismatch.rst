Mismatch
========

The hold bench was run on 30 fixed-seed mismatch samples at tt, outside CI, by
``make mismatch`` (tools/mismatch.py). Run: commit 16d14b6, run on 2026-12-22.
As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'. signoff sim exited with 0.
The rows with samples are the offset sigma and the worst output common mode over the samples.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.9944 | V/V | tt | 0.9944 | 0.9944 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.9944 | V/V | tt | 0.9944 | 0.9944 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 24.9 | uV | tt | 24.9 | 24.9 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.4821 | mV | tt | 2.4821 | 2.4821 | met on the schematic |
   | Output common-mode error from 0.6 V, mismatch samples | at most 20 | 5.3826 | mV | tt sample 10 | 0.67965 | 5.3826 | met on the schematic |
   | Input-referred offset, sigma over mismatch samples (reported only) | no limit | 0.73294 | mV | tt, sigma of 30 samples | 0.73294 | 0.73294 | measured on the schematic (stretch) |
