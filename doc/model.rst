Channel model
=============

The model (``laupix/model.py``) describes the preamplifier by a handful of
parameters that block runs measure at the corner in question, and adds the
discriminators, the window logic and the trim DAC on top. It predicts the
pulse for any charge or photon sequence in a fraction of a second, which is
what the threshold scans, pulse trains and array calibrations below need.

The output u is the drop of the preamplifier output below its quiet
baseline. Figures marked *model* come from the equations with parameters of
the named run. Figures marked *extracted* come from the transistor runs of
the same command, in which the preamplifier core and the test capacitor are
extracted from their layout (Magic, capacitance only) and the bias block,
discriminators and trim DACs are schematics with estimated wire loads.

Preamplifier
------------

In small signal the channel is an admittance seen by the input current::

    Y(s) = s Cf (1 + s tau_r (1 + s tau_2)) + G / (1 + s tau_k) + G2 / (1 + s tau_c)

Cf is the effective feedback capacitance and G the conductance of the
Krummenacher pair, so the fall time is tau_f = Cf/G. tau_r and tau_2 are the
closed-loop poles of the OTA. tau_k is the lag of the pair's current behind
the output, which comes from the charge of its 20 um long devices. G2 and
tau_c are the compensation path, the diode side of the pair through the
filter, which doubles the conductance at DC and is gone above a few kHz.

The peak for a charge Q is Q/Cf times the ballistic deficit, the ratio of the
small-signal peak to Q/Cf. It exceeds 1 at every corner (1.03 to 1.16),
because the pair's lag lets the output overshoot before the feedback current
builds up. Photons are the bench's current pulses (1 ns edges and 4 ns at the
top).

In large signal the pair's current is a tanh of the output drop, offset by
the unbalance that carries the leakage. Its slope at the operating point is G
and it saturates at the return current (Ikrum - Ileak)/2, after which the
output returns on a ramp. The unbalance moves the baseline, and with it every
threshold in charge, by the leakage shift, about Ileak tau_f/2 for a small
leakage. The output is clipped at the floor, the largest drop seen in the
transistor run.

The model integrates five states by fourth-order Runge-Kutta: the charge on
the feedback, the output drop and its slope, the pair's current and the
compensation current. Steps are 0.5 ns for 400 ns after each photon and 5 ns
elsewhere.

Photon rate
-----------

Each photon takes the diode side of the pair down while the pair returns its
charge, and the filter integrates the deficit, so the compensation device
then supplies less current and the output sits above its baseline by about
tau_f/tau_c of the peak, recovering with tau_c. The model drives the
compensation current from the pair's static current through the filter. The
disturbance per photon is that of the small-signal path times a scale that
is fitted to a transistor train: 30 photons of 20 ke- at 1 MHz, whose
baselines before photons 2 to 16 set the scale and whose baseline after the
last photon is compared with the model's.

Noise
-----

The model's ENC is the input-referred current noise density of the
channel's .noise run (including the leakage's shot noise 2qI, added by a
transconductance because an ideal source is silent) taken through the model's
transimpedance 1/Y, integrated from 1 kHz to 1 GHz and divided by the model's
small-signal gain. Fitting the density between 10 kHz and 30 MHz to a white
part (parallel noise) and a part rising as f^2 (series noise) splits the
total. No 1/f part is found in that band. The s-curve scan runs 20 000
photons of 10 ke- at each of 121 thresholds across plus and minus 6 ENC,
thresholds counted in electrons of the small-signal gain, and its ENC is the
span between the 97.75 % and 2.25 % points divided by four.

Discriminators and trim
-----------------------

A discriminator turns on when the drop exceeds its threshold and off when
the drop falls below the threshold less the hysteresis. Its edges follow by
the delays measured on disc_l for a 10 ke- photon. The window logic counts
each fall of disc_l unless disc_h rose while disc_l was high. Thresholds are
placed as the periphery would, at the model's peak for the charge named.

The trim DAC moves a threshold by code x LSB from mid-code. The LSB is
negative in the bench's figures, because a higher code lowers the threshold in
charge. A pixel's untrimmed offset is drawn from a dispersion, and the code
nearest the target is kept.

Parameters
----------

The command bench ``model`` runs two decks at its corner through the
netlists that signoff supplies, and fits the model to them. No figure comes
from another run.

.. list-table:: Parameters and the runs behind them
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Run
     - Printed as
   * - Cf, G, tau_r, tau_2, tau_k
     - AC of the channel (preamplifier with sensor, test capacitor and both discriminators), fitted from 1 kHz to 30 MHz, each point weighted by the root of its share of a pulse's peak
     - ``feedback_ff``, ``krummenacher_na_per_v``, ``ota_rise_ns``, ``ota_second_pole_ns``, ``pair_lag_ns``
   * - G2, tau_c
     - the same AC run, fitted first from 100 Hz to 30 kHz
     - ``compensation_na_per_v``, ``filter_us``
   * - return current
     - a 30 ke- photon in the transient: the current at which the model takes as long to fall from its peak to half of it
     - ``return_na``, ``krummenacher_tail_na``
   * - floor
     - an 80 ke- photon at the end of the transient
     - ``floor_mv``
   * - disturbance scale
     - the 30-photon train in the same transient
     - ``disturbance_scale``
   * - noise density
     - .noise of the channel, input-referred
     - ``enc_model_e`` and its parts
   * - delay and release of disc_l
     - the 10 ke- photon of the transient, against the output crossing the threshold line
     - ``disc_delay_ns``, ``disc_release_ns``
   * - LSB, span, hysteresis
     - both discriminators with their DACs and the bias block, input ramped at 2 mV/us through the threshold at codes 0, 16 and 31, and back up at 16
     - ``lsb_mv``, ``lsb_e``, ``trim_span_e``, ``hysteresis_e``

The transient holds photons of 2, 10 and 30 ke- 1 us apart, then the train
of 30 photons of 20 ke- from 3.1 us, then the 80 ke- photon, 34.2 us in all.
Its step is limited to 5 ns, and to 1 ns over the single photons' peaks and
the 30 ke- return, because a 5 ns step reads the peak about 1 % high.

Model bench
-----------

``gain_error_pct`` is the larger of the model's gain errors at 2 ke- (the
charge of the noise bench) and 10 ke- (the charge of the wake bench), each
against the peak of the same charge in the transistor transient. The model
takes none of the gains it is compared with. ``noise_enc_e`` is the .noise
output over the transistors' 2 ke- gain, as in the noise bench, and
``scurve_enc_e`` is the model's s-curve.

``train_errors`` counts the photons of a 1 MHz train of 1000 photons of
20 ke- (with the model's ENC on each charge, seed 7) that are not counted
exactly once in their own 1 us slot. The window runs from 10 to 30 ke-, so
20 ke- lies in its middle with 10 ke- on either side. That is forty times
the ENC and several times the baseline shift that the rate causes, so the
row is about pile-up and the baseline, not noise.

All figures below are from::

    signoff sim signoff/laupix.toml model --corner CORNER

run through ``make model-linearity CORNER=CORNER`` (which also gives the
linearity record), typical and slow side by side, then slow_cold and fast.
The runs and the records below were made on revision 5781c8a, before the
input pair, the compensation device and the tail diode were resized and the
estimated wire loads were added, and were not run again. The model bench's
rows on the present revision (``model_gain`` and ``train``) are in the
README's results.

.. list-table:: Gain, model against the extracted preamplifier (mV/ke-)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - 2 ke-, extracted
     - 7.412
     - 6.439
     - 6.314
     - 8.036
   * - 2 ke-, model
     - 7.462
     - 6.467
     - 6.293
     - 8.118
   * - 10 ke-, extracted
     - 7.393
     - 6.460
     - 6.247
     - 8.192
   * - 10 ke-, model
     - 7.467
     - 6.470
     - 6.297
     - 8.122
   * - ``gain_error_pct`` (limit 5)
     - 1.00
     - 0.43
     - 0.80
     - 1.02

.. list-table:: Model parameters (model, from the runs above)
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - Cf (fF)
     - 23.75
     - 26.29
     - 26.10
     - 22.92
   * - tau_f (ns)
     - 101.8
     - 143.8
     - 104.7
     - 108.3
   * - tau_k (ns)
     - 41.2
     - 32.2
     - 37.0
     - 44.6
   * - tau_r, tau_2 (ns)
     - 13.6, 11.7
     - 17.2, 11.9
     - 13.8, 7.3
     - 17.9, 22.3
   * - tau_c (us)
     - 67.3
     - 133.2
     - 128.5
     - 30.7
   * - Return current (nA)
     - 37.9
     - 37.7
     - 33.8
     - 48.8
   * - Ballistic deficit
     - 1.106
     - 1.061
     - 1.025
     - 1.161
   * - Rise of 10 ke-, extracted and model (ns)
     - 25.7, 25.8
     - 29.4, 29.9
     - 22.3, 22.4
     - 40.4, 38.4
   * - Floor (mV)
     - 470
     - 434
     - 438
     - 411
   * - Leakage shift at 5 nA, model and Ileak tau_f/2 (e-)
     - 1432, 1588
     - 2110, 2244
     - 1589, 1633
     - 1453, 1691
   * - LSB (mV, e-)
     - -1.00, -134
     - -1.25, -194
     - -1.00, -158
     - -1.16, -143
   * - Hysteresis (e-)
     - 478
     - 668
     - 607
     - 423
   * - disc_l delay and release (ns)
     - 23.7, 52.3
     - 27.8, 60.3
     - 29.6, 56.7
     - 20.0, 59.1

.. list-table:: Noise and the train
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - ENC from .noise over the 2 ke- gain, extracted (e-)
     - 219.6
     - 246.0
     - 221.8
     - 247.7
   * - ENC of the model (e-)
     - 216.9
     - 243.5
     - 220.6
     - 245.4
   * - parallel and series parts, model (e-)
     - 145, 161
     - 163, 180
     - 145, 162
     - 170, 186
   * - leakage shot noise alone, model (e-)
     - 45.9
     - 51.9
     - 48.1
     - 47.6
   * - ENC from the s-curve, model (e-)
     - 217.1
     - 243.8
     - 220.8
     - 245.7
   * - Disturbance scale
     - 0.93
     - 0.54
     - 1.08
     - 0.87
   * - Baseline after 30 photons, extracted (mV above)
     - 3.74
     - 2.36
     - 2.30
     - 5.95
   * - Baseline after 30 photons, model (mV above)
     - 4.10
     - 1.76
     - 2.75
     - 6.15
   * - Baseline after 1000 photons, model (mV above)
     - 6.71
     - 5.81
     - 6.70
     - 7.10
   * - ``train_errors``, model (limit 0)
     - 0
     - 0
     - 0
     - 0

The model's ENC lies 0.5 to 1.2 % below the .noise figure, by the amount
that its gain lies above the transistors' 2 ke- gain. The baseline after the
short train differs from the transistors' by 0.2 to 0.6 mV (about 30 to
90 e-), which is the error of extrapolating from photon 16 to photon 30 with
the fitted scale. After 1000 photons the baseline has settled about 6 to
7 mV above (900 to 1100 e-), and every photon of the train is counted once
at every corner.

The bench takes 100 to 190 s a corner on one thread, of which the two decks
take 80 to 155 s and the model 13 to 23 s, the range being the load of the
machine (two model runs and other work side by side).

Records
-------

The records take their parameters from the model bench's run at the corner
named (``parameters.json`` in its run folder) and print their figures::

    make model-linearity CORNER=typical
    make model-spectrum CORNER=typical
    make model-trim CORNER=typical

Each target runs the model bench first unless its parameters are already
in ``build/model/CORNER``.

Linearity
~~~~~~~~~

Peaks of 1, 2, 5, 10, 15, 20, 25, 30, 40 and 50 to 100 ke- in steps of
10 ke- (model). The nonlinearity is the largest residual from the
least-squares line over its value at the top charge.

.. list-table:: Linearity, model
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - Nonlinearity 1 to 30 ke- (%)
     - 0.068
     - 0.052
     - 0.079
     - 0.071
   * - Nonlinearity 1 to 100 ke- (%)
     - 18.1
     - 17.1
     - 16.5
     - 22.9
   * - Gain at 1 ke- and 50 ke- (mV/ke-)
     - 7.462, 7.513
     - 6.467, 6.502
     - 6.292, 6.341
     - 8.118, 8.177
   * - First charge clipped at the floor (ke-)
     - 70
     - 70
     - 70
     - 60

The output reaches its floor between 60 and 70 ke- at every corner, and
above it the peak no longer grows, which is all of the nonlinearity to
100 ke-. Below 30 ke- the model bends 0.05 to 0.08 %, less than the
transistors' 0.26 to 0.62 % (linearity bench, sign-off run), because the
model lacks whatever raises the transistors' gain by 2.4 % from 10 to
30 ke- at typical (see the failure note on the model's nonlinearity). The
nonlinearity row is therefore held by the linearity bench alone.

Threshold-scan spectrum
~~~~~~~~~~~~~~~~~~~~~~~

Two lines, 17.48 keV (Mo K-alpha) and 59.54 keV (Am-241), at 3.62 eV a
pair in silicon, 10 000 photons of each at every threshold from 2 to 25 ke-
in steps of 50 e- (single-threshold mode, seed 5, model). The integral count
is differentiated, and each line's centre and width are the mean and the
width of the differential spectrum within 3 ke- of it. Energies are read with
the small-signal gain.

.. list-table:: Spectrum, model (keV)
   :header-rows: 1

   * - Line
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - 17.48, found and FWHM
     - 17.49, 1.86
     - 17.48, 2.09
     - 17.49, 1.89
     - 17.48, 2.10
   * - 59.54, found and FWHM
     - 59.63, 1.87
     - 59.60, 2.10
     - 59.64, 1.90
     - 59.62, 2.11

The widths are 2.355 times the model's ENC, and the 59.54 keV line reads
0.1 to 0.2 % high because the model's gain rises slightly from 5 to 16 ke-.

Trim of an array
~~~~~~~~~~~~~~~~

1000 pixels drawn (seed 3) from the trim bench's untrimmed dispersion, 474.4
and 646.8 e- for the low and high thresholds (sign-off run, typical,
extracted core, 30 samples), each trimmed to the code nearest its target with
the model's LSB at the corner. Mismatch of the DAC's own steps is not
modelled, and the dispersion measured at typical is used at every corner.

.. list-table:: Trim of 1000 pixels, model
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - LSB (e-)
     - 134
     - 194
     - 158
     - 143
   * - Low threshold after trim (e- rms)
     - 38.2
     - 56.5
     - 47.0
     - 42.6
   * - High threshold after trim (e- rms)
     - 41.9
     - 57.1
     - 45.6
     - 43.4
   * - Pixels at code 0 or 31, low and high
     - 0, 1
     - 0, 0
     - 0, 1
     - 0, 1

The residual is LSB/sqrt(12) where no pixel is clipped. The span of 31 LSB
covers plus and minus 3.2 sigma of the high threshold's dispersion at
typical, so about one pixel in a thousand ends at a code limit, with up to
500 e- left.

Planted fault
-------------

``tests/faults/cf_size.patch`` draws Cf with the test capacitor's size
(2.26 um square, about 8 fF) in the layout and the schematic. Its
``[[fault]]`` entry remakes the layout and expects the nonlinearity row to
fail. On a patched copy, with the core drawn again:

.. list-table:: Cf drawn at the test capacitor's size
   :header-rows: 1

   * - Figure
     - Design
     - Fault
   * - ``linearity.inl_pct`` at typical, extracted (%)
     - 0.43
     - 7.55
   * - ``linearity.inl_pct`` at slow, extracted (%)
     - 0.36
     - 6.87
   * - Gain at 2 ke-, extracted, model bench at typical (mV/ke-)
     - 7.41
     - 18.85
   * - Gain at 2 ke-, model, model bench at typical (mV/ke-)
     - 7.46
     - 19.61
   * - Cf of the model (fF)
     - 23.75
     - 6.54

The linearity figures are from ``signoff sim signoff/laupix.toml linearity
--corner typical`` and ``--corner slow`` on the copy. With 8 fF the loop is
poorly damped: every photon rings for microseconds with a period near 350 ns,
and a 10 ke- photon switches disc_l several times. The model bench on the
copy fits Cf at 6.54 fF and prints the gains above, then fails, because no
disturbance scale fits the ringing baselines. Its gain error at 10 ke- is
17.6 % (model 19.87, extracted 16.89 mV/ke-).

Limits of the model
-------------------

The model's nonlinearity below 30 ke- is several times smaller than the
transistors'. The disturbance per photon is fitted to one charge (20 ke-)
and one rate. The pair's lag and the compensation path are linear filters of
the static pair current, and their large-signal behaviour is checked only
against the 20 ke- train. The noise is stationary: the s-curve and
the train add the ENC as a Gaussian charge on each photon.
