Mismatch
========

The hold bench was run on 30 fixed-seed mismatch samples at tt, outside CI, by
``make mismatch`` (tools/mismatch.py). Run: commit 7a7deb7 with uncommitted changes, run on 2026-12-23.
As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'. signoff sim exited with 0.
The rows with samples are the offset sigma and the worst output common mode over the samples.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99409 | V/V | tt | 0.99409 | 0.99409 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99409 | V/V | tt | 0.99409 | 0.99409 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 4.3 | uV | tt | 4.3 | 4.3 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 0.04515 | mV | tt | 0.04515 | 0.04515 | met on the schematic |
   | Output common-mode error from 0.6 V, mismatch samples | at most 20 | 1.99 | mV | tt sample 10 | 0.00955 | 1.99 | met on the schematic |
   | Input-referred offset, sigma over mismatch samples (reported only) | no limit | 0.95388 | mV | tt, sigma of 30 samples | 0.95388 | 0.95388 | measured on the schematic (stretch) |
