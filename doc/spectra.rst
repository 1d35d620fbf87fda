Model spectra
=============

These spectra come from the real-number model (model/sha.sv), not from transistors. Its parameters were fitted
by the model bench at tt in build/model_fit/spec/model/tt (the core extracted, the other blocks schematic),
and the sweep ran at commit 0372a62 with model/spectra.py (``make spectra``). Each record holds 4096 samples
at 10 MS/s of a coherent tone, after 12 discarded, with the model's noise on (2kT/C of the sampling capacitors
and the OTA's hold-phase noise from .noise, an estimate) and a fixed seed for each case. Full scale is 0.8 Vpp
differential. SFDR is the tone over the largest other bin, SNDR the tone over all other bins, and the noise
floor the mean power of a bin other than the tone and its harmonics up to the ninth, against a full-scale
tone. With the noise on, the largest noise bin sets SFDR. The last column repeats each case with the noise
off, which leaves the distortion alone.

The lowest SFDR is 51.9 dBc, at 3.738 MHz and -40 dBFS.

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
     - 52.5
     - 28.6
     - -101.7
     - 180.1
   * - 0.6274
     - 257
     - -40
     - 51.9
     - 28.6
     - -101.8
     - 172.6
   * - 1.2427
     - 509
     - -40
     - 52.1
     - 28.7
     - -101.8
     - 167.2
   * - 2.4927
     - 1021
     - -40
     - 52.2
     - 28.6
     - -101.8
     - 160.1
   * - 3.1323
     - 1283
     - -40
     - 52.9
     - 28.5
     - -101.6
     - 157.2
   * - 3.7378
     - 1531
     - -40
     - 51.9
     - 28.7
     - -101.9
     - 155.2
   * - 4.3677
     - 1789
     - -40
     - 52.5
     - 28.6
     - -101.8
     - 153.6
   * - 4.9780
     - 2039
     - -40
     - 52.5
     - 28.5
     - -101.6
     - 151.5
   * - 0.0269
     - 11
     - -30
     - 63.0
     - 38.6
     - -101.7
     - 159.1
   * - 0.6274
     - 257
     - -30
     - 63.7
     - 38.9
     - -102.1
     - 158.7
   * - 1.2427
     - 509
     - -30
     - 62.7
     - 38.5
     - -101.6
     - 157.4
   * - 2.4927
     - 1021
     - -30
     - 61.3
     - 38.6
     - -101.8
     - 151.4
   * - 3.1323
     - 1283
     - -30
     - 61.9
     - 38.7
     - -101.9
     - 149.4
   * - 3.7378
     - 1531
     - -30
     - 62.6
     - 38.6
     - -101.8
     - 147.9
   * - 4.3677
     - 1789
     - -30
     - 61.8
     - 38.7
     - -101.9
     - 146.5
   * - 4.9780
     - 2039
     - -30
     - 61.8
     - 38.4
     - -101.6
     - 145.4
   * - 0.0269
     - 11
     - -20
     - 72.9
     - 48.8
     - -101.9
     - 140.1
   * - 0.6274
     - 257
     - -20
     - 73.0
     - 48.7
     - -101.8
     - 140.0
   * - 1.2427
     - 509
     - -20
     - 72.9
     - 48.6
     - -101.8
     - 140.0
   * - 2.4927
     - 1021
     - -20
     - 72.4
     - 48.6
     - -101.8
     - 140.0
   * - 3.1323
     - 1283
     - -20
     - 72.1
     - 48.6
     - -101.8
     - 139.4
   * - 3.7378
     - 1531
     - -20
     - 72.8
     - 48.6
     - -101.8
     - 137.9
   * - 4.3677
     - 1789
     - -20
     - 73.0
     - 48.7
     - -101.8
     - 136.5
   * - 4.9780
     - 2039
     - -20
     - 72.5
     - 48.7
     - -101.9
     - 135.4
   * - 0.0269
     - 11
     - -10
     - 82.8
     - 58.5
     - -101.7
     - 120.0
   * - 0.6274
     - 257
     - -10
     - 82.1
     - 58.6
     - -101.7
     - 120.0
   * - 1.2427
     - 509
     - -10
     - 81.4
     - 58.6
     - -101.7
     - 120.0
   * - 2.4927
     - 1021
     - -10
     - 83.6
     - 58.8
     - -102.0
     - 120.0
   * - 3.1323
     - 1283
     - -10
     - 83.2
     - 58.5
     - -101.6
     - 119.9
   * - 3.7378
     - 1531
     - -10
     - 82.5
     - 58.5
     - -101.7
     - 119.9
   * - 4.3677
     - 1789
     - -10
     - 82.6
     - 58.5
     - -101.7
     - 119.9
   * - 4.9780
     - 2039
     - -10
     - 83.1
     - 58.5
     - -101.7
     - 119.9
   * - 0.0269
     - 11
     - -3
     - 88.3
     - 65.7
     - -101.8
     - 106.2
   * - 0.6274
     - 257
     - -3
     - 90.9
     - 65.6
     - -101.8
     - 106.2
   * - 1.2427
     - 509
     - -3
     - 89.8
     - 65.6
     - -101.8
     - 106.2
   * - 2.4927
     - 1021
     - -3
     - 89.8
     - 65.4
     - -101.6
     - 106.2
   * - 3.1323
     - 1283
     - -3
     - 90.5
     - 65.8
     - -101.9
     - 106.2
   * - 3.7378
     - 1531
     - -3
     - 89.1
     - 65.6
     - -101.8
     - 106.2
   * - 4.3677
     - 1789
     - -3
     - 89.6
     - 65.6
     - -101.8
     - 106.1
   * - 4.9780
     - 2039
     - -3
     - 89.2
     - 65.6
     - -101.8
     - 106.1
   * - 0.0269
     - 11
     - 0
     - 92.9
     - 68.6
     - -101.7
     - 100.4
   * - 0.6274
     - 257
     - 0
     - 93.9
     - 68.7
     - -101.8
     - 100.4
   * - 1.2427
     - 509
     - 0
     - 92.9
     - 68.6
     - -101.8
     - 100.4
   * - 2.4927
     - 1021
     - 0
     - 93.5
     - 68.7
     - -101.9
     - 100.4
   * - 3.1323
     - 1283
     - 0
     - 92.4
     - 68.5
     - -101.6
     - 100.3
   * - 3.7378
     - 1531
     - 0
     - 92.3
     - 68.5
     - -101.7
     - 100.3
   * - 4.3677
     - 1789
     - 0
     - 92.3
     - 68.6
     - -101.7
     - 100.3
   * - 4.9780
     - 2039
     - 0
     - 92.1
     - 68.5
     - -101.6
     - 100.3
