Mismatch
========

The hold bench was run on 30 fixed-seed mismatch samples at tt, outside CI, by
``make mismatch`` (tools/mismatch.py). Run: commit b55b116, run on 2026-12-22.
As in signoff/sha.toml, sha_core is simulated from its extraction and the other blocks from their schematics. signoff's tables call such a mix 'schematic'. signoff sim exited with 0.
The rows with samples are the offset sigma and the worst output common mode over the samples.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Hold gain, typical corner | at least 0.99, at most 1.01 | 0.99389 | V/V | tt | 0.99389 | 0.99389 | met on the schematic |
   | Hold gain | at least 0.99, at most 1.01 | 0.99389 | V/V | tt | 0.99389 | 0.99389 | met on the schematic |
   | Settling error at the end of hold | at most 100 | 18.5 | uV | tt | 18.5 | 18.5 | met on the schematic |
   | Output common-mode error from 0.6 V | at most 20 | 2.8887 | mV | tt | 2.8887 | 2.8887 | met on the schematic |
   | Output common-mode error from 0.6 V, mismatch samples | at most 20 | 5.7085 | mV | tt sample 10 | 0.55345 | 5.7085 | met on the schematic |
   | Input-referred offset, sigma over mismatch samples (reported only) | no limit | 1.0184 | mV | tt, sigma of 30 samples | 1.0184 | 1.0184 | measured on the schematic (stretch) |
