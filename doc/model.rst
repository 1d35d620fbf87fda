Real-number model
=================

sha_model (model/sha.sv) is the track-and-hold as a real-number SystemVerilog module for Icarus Verilog
(``iverilog -g2012``). It contains the wake-up sequencer (rtl/seq.sv, compiled with the kit's
sg13g2_stdcell.v and sg13g2_udp.v) and a power-on reset, and it carries the long spectra and the sequencer's
bench. Its parameters are fitted from block simulations by the model bench at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - type
     - description
   * - inp, inn
     - input
     - real
     - input voltages, 0.6 V common mode
   * - clk
     - input
     - logic
     - 10 MHz, high is sampling (ph1)
   * - pd
     - input
     - logic
     - power-down, active high
   * - ready
     - output
     - logic
     - ready of seq
   * - outp, outn
     - output
     - real
     - output voltages, 0 V while powered down

The module parameter POR_TIME (ns, 2000 by default) sets how long the power-on reset stays high from time
zero, and PARAMETERS names a parameter file. The plusargs ``+model_parameters=FILE``, ``+noise=0`` and
``+seed=N`` override them at run time.

Operation
---------

Each cycle follows the phases of the clock generator. ph1a falls clock_delay after clk falls and freezes the
charge on the sampling capacitors, so the sampled differential voltage is

    vs = v + s0 + s2 v^2 + s3 v^3 - (d0 + d1 v + d2 v^2) dv/dt + n_s

with v = inp - inn and n_s a Gaussian sample of variance 2kT/Cs. ph2 rises advance + nonoverlap after ph1a
has fallen, and the flip settles to the output vf that solves

    vf + vid(vf) / beta = vs

where vid(vod) is the OTA's differential input for an output vod (the OTA curve) and beta the feedback
factor. The OTA's hold-phase noise is added to vf. Beyond the ends of the curve the OTA has a gain of one, so
the output stops near the swing that the OTA reaches. The output starts from zero, because the reset switch
shorts the outputs in ph1, slews at the slew rate until it is within slew x tau of vf, and then settles
exponentially with tau. ph2a falls clock_delay after clk rises. The next stage takes the output then, and it
stays until the reset advance + nonoverlap later. The outputs are vcm plus and minus half the differential
value while preset is high, and vcm + cm_offset after it.

While pd or the power-on reset is high, no sample is taken and both outputs are 0 V. After the release the
bias rises as 1 - exp(-t / bias_tau). The OTA's gain, its bandwidth and its slew rate scale with it (with a
floor of 5%), so samples taken before the bias has settled are wrong, as in the circuit. seq runs from clk, pd
and the power-on reset and drives ready, and its preset output holds the common mode at vcm.

With ``+noise=0`` both noise sources are off. ngspice's transient devices make no noise, so the model is
compared with the transistors with its noise off.

Parameters
----------

Times are in ns and voltages in V. A parameter file holds one ``name value`` line for each parameter to
change and ``ota_curve vod vid`` lines for the OTA curve, rising in both.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - fitted from
   * - ota_curve
     - gain of 355 over 0.8 V
     - model/ota_curve.sp: dc sweep of the OTA and bias in steps of 0.1 uV, common mode closed at dc, 161
       points over the output range where the incremental gain is at least 2, within 0.8 V
   * - tau
     - 3.0
     - benches/loop.sp: 1 / (2 pi f) at the crossover of the hold loop gain
   * - slew
     - 0.04 V/ns
     - model/step.sp: steepest output slope between a quarter and three quarters of a full-scale step, lowest
       of the holds after the first two
   * - clock_delay, nonoverlap
     - 0.5, 1.0
     - model/step.sp: ph2a fall after clk rise, ph2 rise after clk fall less clock_delay and advance
   * - advance
     - 1.2
     - not fitted (the design's advance)
   * - feedback_factor
     - 0.65
     - benches/noise.sp: beta
   * - ota_noise
     - 80e-6
     - benches/noise.sp: ota_uv, read across the next-stage capacitors (an estimate from .noise)
   * - sampling_capacitor, kelvin
     - 2.0e-12, 300.15
     - the design's Cs, the corner's temperature
   * - s0, s2, s3, d0, d1, d2
     - 0
     - benches/core.sp on 40 samples after 4, at reltol 1e-5: least squares of the held charge of the core
       alone on the regressors above, normalised to the linear term (switch_static_k, switch_dynamic_k)
   * - bias_tau
     - 50
     - not fitted
   * - cm_offset
     - 0
     - not fitted; the hold bench reports the common-mode error of the circuit

Model bench
-----------

The bench ``model`` (model/fit.py) runs the five decks through the corner's header and netlist, with the core
extracted and the other blocks schematic, writes model.parameters into its run folder, runs the model in
Icarus with the 59/128 tone at full scale (128 samples after 12, noise off) and prints sfdr_dbc by the
definition of benches/sfdr.py. It also prints the fitted gain at zero output and the lowest over the swing,
the reach of the OTA curve, tau, the slew rate, the OTA noise, the switch's cubic term and the held gain. It
exits non-zero when a simulation, a fit or the model fails.

In the clean-clone run of ee2b60f the model gives 112.1 dBc at tt against 113.2 dBc of the transistors (sfdr
bench at tt, extracted core, OTA and CMFB), 1.2 dB apart, within the goal of 3 dB. The model's third harmonic sets
its figure. The fitted OTA curve (75.2 dB at zero output, 75.0 dB at 0.4 V) adds almost nothing to it, so it comes
from the switch terms of the core. The core's fit runs at reltol 1e-5: at the 1e-4 of the sign-off runs the held
values carried about 2 uV of numerical error, which the fit took for a dynamic third-order term at -108 dBc
(doc/failures.rst). The transistors' largest spur is the fifth harmonic at -113.2 dBc, with other bins within
1.1 dB of it. Before the CMFB was redrawn for the power-down current, they showed a third harmonic at -108.6 dBc
(clean-clone run of 55f1a5c), for which the model has no term.

The fault tests/faults/bias_cascode_diode.patch draws the NMOS cascode bias diode 0.6 um wide for 2.6 um.
The NMOS cascode on the falling output leaves saturation at 0.4 V of differential output (vds - vdsat of
-0.11 V), the fitted gain over the swing falls to 32.2 dB, and the model gives 52.2 dBc at tt against the
row's 70 dBc.

Spectra
-------

``make spectra`` runs the model over eight coherent tones up to Nyquist and six amplitudes from -40 to 0
dBFS, 4096 samples each, with the noise on and a fixed seed for each case, and again with the noise off. It
takes the parameters of a model bench run (``make spectra RUN=folder``, the folder holding model.parameters)
or runs the model bench at tt into build/model_fit first, and writes doc/spectra.rst and doc/model_sfdr.png.

