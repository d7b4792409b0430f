Preamplifier noise
==================

The equivalent noise charge is the preamplifier's output noise from a .noise
analysis (1 kHz to 1 GHz, at ``xchan.out``) divided by the gain that a 2 ke-
photon from the sensor gives in a transient of the same deck. The sensor is
100 fF with 5 nA of leakage, whose shot noise is added through a noiseless
transconductance because the ideal leakage source makes none. The figures are
an estimate, as every .noise figure of this channel is. The channel places
estimated wire loads outside the drawn core (20 fF at the input, 10 fF at
the output).
No shaper follows the preamplifier, so the whole output band counts.

The gate of xin2 is fed from vref through a filter of about 10 MOhm
(xref_series, a PMOS in triode) and 1 pF (xref_cap), whose corner near
16 kHz lies well below the band in which the input sees series noise with a
gain of (C_in + C_f)/C_f. Without it the 10 kOhm vref line added 55 e- at
typical. The filter's own noise is 11 e- at typical. The series device alone
would take hundreds of microseconds to charge the capacitor from a cold
start, so xref_bypass shorts the filter in power-down.

Each term is the root sum of squares of the channel (``idid``), flicker and
induced gate (``igig``) noise of its devices, printed by the ``noise_terms`` block
bench on the schematic, because the extracted core renames its devices. The
``noise`` bench of the sign-off run prints the total on the extracted core.
The terms do not add up to the total exactly, because the discriminators, the bias lines and the test capacitor switch contribute a few
electrons that no term lists.

.. list-table:: ENC by term, noise_terms block bench, schematic (e- rms)
   :header-rows: 1
   :widths: 30 40 15 15

   * - Term
     - Devices
     - Typical
     - Slow
   * - Input pair
     - xin1, xin2
     - 128.3
     - 143.1
   * - Compensation device
     - xcomp
     - 99.6
     - 114.1
   * - Krummenacher pair
     - xkrum_out, xkrum_fbk
     - 81.7
     - 90.6
   * - Folding sinks
     - xsink1, xsink2
     - 64.5
     - 71.1
   * - Top mirror
     - xtop1, xtop2
     - 51.2
     - 63.2
   * - Input tail
     - xtail
     - 47.8
     - 47.6
   * - Krummenacher tail
     - xktail
     - 43.9
     - 49.5
   * - Leakage shot noise
     - 5 nA
     - 38.4
     - 44.3
   * - Filter
     - xdiode, xseries, xreplica, xrsink, xrcancel
     - 29.3
     - 32.6
   * - Cascodes
     - xcasn1, xcasn2, xcasp1, xcasp2
     - 14.1
     - 21.7
   * - Reference filter
     - xref_series, xref_bypass
     - 11.0
     - 10.8
   * - vref line
     - the periphery's 10 kOhm line resistor
     - 0.3
     - 0.3
   * - Total
     - 
     - 219.1
     - 246.0

The table comes from `signoff sim bench/blocks.toml noise_terms --corner
typical,slow` on the design as signed off. The gain is 8.51 mV/ke- at typical and 7.36 mV/ke- at slow. The extracted figures
of every corner are in the README's results.

At typical, the induced gate noise of the long devices is about as large as
their channel noise: 73 e- of the compensation device's 99 e- against 67 e- of
channel noise, and about 33 e- in each Krummenacher device and in the
Krummenacher tail. The PSP model computes it quasi-statically, so it grows
with the square of frequency above the device's own transition frequency,
which is near 0.4 MHz for xcomp. About 45 % of the output noise power at
typical lies above 10 MHz and 49 % between 1 MHz and 10 MHz, where the signal
also lies.
