Model spectra
=============

These spectra come from the real-number model (model/sha.sv), not from transistors. Its parameters were fitted
by the model bench at tt in the clean-clone run of commit 55f1a5c (the core, the OTA and the CMFB extracted,
the other blocks schematic), and the sweep ran at commit 3ebbc3c with model/spectra.py (``make spectra``). Each record
holds 4096 samples at 10 MS/s of a coherent tone, after 12 discarded, with the model's noise on (2kT/C of the
sampling capacitors and the OTA's hold-phase noise from .noise, an estimate) and a fixed seed for each case.
Full scale is 0.8 Vpp differential. SFDR is the tone over the largest other bin, SNDR the tone over all other
bins, and the noise floor the mean power of a bin other than the tone and its harmonics up to the ninth,
against a full-scale tone. With the noise on, the largest noise bin sets SFDR. The last column repeats each
case with the noise off, which leaves the distortion alone.

The lowest SFDR is 53.2 dBc, at 2.493 MHz and -40 dBFS.

.. image:: model_sfdr.png

.. list-table::
   :header-rows: 1

   * - input (MHz)
     - bin
     - amplitude (dBFS)
     - SFDR (dBc)
     - SNDR (dB)
     - noise floor (dBFS per bin)
     - SFDR, noise off (dBc)
   * - 0.0269
     - 11
     - -40
     - 54.1
     - 29.8
     - -102.9
     - 178.5
   * - 0.6274
     - 257
     - -40
     - 53.2
     - 29.9
     - -103.0
     - 178.5
   * - 1.2427
     - 509
     - -40
     - 53.4
     - 29.9
     - -103.0
     - 171.2
   * - 2.4927
     - 1021
     - -40
     - 53.2
     - 29.9
     - -103.0
     - 159.6
   * - 3.1323
     - 1283
     - -40
     - 54.4
     - 29.8
     - -102.9
     - 161.6
   * - 3.7378
     - 1531
     - -40
     - 53.3
     - 30.0
     - -103.1
     - 158.6
   * - 4.3677
     - 1789
     - -40
     - 53.3
     - 29.9
     - -103.0
     - 155.3
   * - 4.9780
     - 2039
     - -40
     - 53.7
     - 29.7
     - -102.9
     - 153.6
   * - 0.0269
     - 11
     - -30
     - 64.6
     - 39.9
     - -103.0
     - 168.5
   * - 0.6274
     - 257
     - -30
     - 64.9
     - 40.2
     - -103.3
     - 168.4
   * - 1.2427
     - 509
     - -30
     - 63.8
     - 39.7
     - -102.8
     - 165.9
   * - 2.4927
     - 1021
     - -30
     - 62.8
     - 39.8
     - -103.0
     - 168.2
   * - 3.1323
     - 1283
     - -30
     - 63.1
     - 40.0
     - -103.1
     - 168.0
   * - 3.7378
     - 1531
     - -30
     - 63.8
     - 39.9
     - -103.0
     - 167.8
   * - 4.3677
     - 1789
     - -30
     - 62.9
     - 40.0
     - -103.1
     - 167.6
   * - 4.9780
     - 2039
     - -30
     - 63.1
     - 39.7
     - -102.8
     - 167.4
   * - 0.0269
     - 11
     - -20
     - 74.5
     - 50.0
     - -103.2
     - 151.7
   * - 0.6274
     - 257
     - -20
     - 74.1
     - 49.9
     - -103.0
     - 151.4
   * - 1.2427
     - 509
     - -20
     - 74.8
     - 49.9
     - -103.0
     - 151.2
   * - 2.4927
     - 1021
     - -20
     - 73.4
     - 49.9
     - -103.0
     - 151.6
   * - 3.1323
     - 1283
     - -20
     - 73.4
     - 49.9
     - -103.0
     - 151.6
   * - 3.7378
     - 1531
     - -20
     - 73.8
     - 49.9
     - -103.0
     - 151.6
   * - 4.3677
     - 1789
     - -20
     - 74.2
     - 49.9
     - -103.0
     - 151.6
   * - 4.9780
     - 2039
     - -20
     - 73.4
     - 50.0
     - -103.1
     - 151.6
   * - 0.0269
     - 11
     - -10
     - 83.8
     - 59.8
     - -102.9
     - 131.7
   * - 0.6274
     - 257
     - -10
     - 83.4
     - 59.8
     - -102.9
     - 131.7
   * - 1.2427
     - 509
     - -10
     - 82.7
     - 59.9
     - -103.0
     - 131.7
   * - 2.4927
     - 1021
     - -10
     - 85.1
     - 60.1
     - -103.2
     - 131.7
   * - 3.1323
     - 1283
     - -10
     - 83.7
     - 59.7
     - -102.8
     - 131.7
   * - 3.7378
     - 1531
     - -10
     - 83.6
     - 59.8
     - -102.9
     - 131.7
   * - 4.3677
     - 1789
     - -10
     - 84.5
     - 59.8
     - -102.9
     - 131.7
   * - 4.9780
     - 2039
     - -10
     - 84.5
     - 59.7
     - -102.9
     - 131.7
   * - 0.0269
     - 11
     - -3
     - 89.8
     - 66.9
     - -103.0
     - 117.9
   * - 0.6274
     - 257
     - -3
     - 92.1
     - 66.9
     - -103.0
     - 117.9
   * - 1.2427
     - 509
     - -3
     - 91.3
     - 66.9
     - -103.0
     - 117.9
   * - 2.4927
     - 1021
     - -3
     - 91.1
     - 66.7
     - -102.8
     - 117.9
   * - 3.1323
     - 1283
     - -3
     - 91.3
     - 67.0
     - -103.1
     - 117.9
   * - 3.7378
     - 1531
     - -3
     - 90.6
     - 66.9
     - -103.0
     - 117.9
   * - 4.3677
     - 1789
     - -3
     - 90.5
     - 66.9
     - -103.0
     - 117.9
   * - 4.9780
     - 2039
     - -3
     - 90.7
     - 66.9
     - -103.0
     - 117.9
   * - 0.0269
     - 11
     - 0
     - 94.0
     - 69.9
     - -103.0
     - 112.1
   * - 0.6274
     - 257
     - 0
     - 95.1
     - 69.9
     - -103.0
     - 112.1
   * - 1.2427
     - 509
     - 0
     - 94.1
     - 69.9
     - -103.0
     - 112.1
   * - 2.4927
     - 1021
     - 0
     - 94.1
     - 70.0
     - -103.1
     - 112.1
   * - 3.1323
     - 1283
     - 0
     - 94.1
     - 69.7
     - -102.8
     - 112.1
   * - 3.7378
     - 1531
     - 0
     - 92.9
     - 69.8
     - -102.9
     - 112.1
   * - 4.3677
     - 1789
     - 0
     - 93.6
     - 69.8
     - -102.9
     - 112.1
   * - 4.9780
     - 2039
     - 0
     - 93.4
     - 69.7
     - -102.8
     - 112.1
