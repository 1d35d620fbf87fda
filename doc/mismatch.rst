Mismatch
========

The hold bench was run on 30 fixed-seed mismatch samples at tt, outside CI, by
``make mismatch`` (tools/mismatch.py). Run: commit 1180af1 with uncommitted changes, run on 2026-12-24.
As in signoff/sha.toml, sha_core, the OTA and the CMFB are simulated from their extractions, with each device's fingers joined by layout/merge.py, and the other blocks from their schematics. signoff's tables call such a mix 'schematic'. signoff sim exited with 0.
The rows with samples are the offset sigma and the worst output common mode over the samples.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99967 | V/V | tt | 0.99967 | 0.99967 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99967 | V/V | tt | 0.99967 | 0.99967 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 0.9 | uV | tt | 0.9 | 0.9 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 1.4703 | mV | tt | 1.4703 | 1.4703 | met on the schematic |
   | Output common-mode error from 0.6 V, mismatch samples | at most 20 | 3.8838 | mV | tt sample 9 | 0.3522 | 3.8838 | met on the schematic |
   | Input-referred offset, sigma over mismatch samples (reported only) | no limit | 0.9398 | mV | tt, sigma of 30 samples | 0.9398 | 0.9398 | measured on the schematic (stretch) |
