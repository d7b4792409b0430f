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

The specification's feedback capacitance of at least 16 fF is read as the
effective one, the charge of a small photon over its output peak, on the
drawn core at the best-case MIM, because the output swing per charge sets the
headroom. Cf is 25 fF drawn, and the Krummenacher pair's channel charge takes
about 5 fF off it. The effective capacitance of the extracted core is
19.6 fF at fast (best-case MIM), 20.9 fF at typical and 23.6 fF at
fast_mim_worst (``csa_noise`` bench of the sign-off run, revision f015228). A smaller Cf lowers
ENC by little and bends the 30 ke- peak at fast (the preamplifier's note on
ENC at the worst corner of passives).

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
   :widths: 28 36 12 12 12

   * - Term
     - Devices
     - Typical
     - Slow
     - fast_mim_worst
   * - Input pair
     - xin1, xin2
     - 115.8
     - 131.7
     - 131.4
   * - Compensation device
     - xcomp
     - 79.1
     - 92.1
     - 91.3
   * - Krummenacher pair
     - xkrum_out, xkrum_fbk
     - 80.2
     - 88.0
     - 100.0
   * - Folding sinks
     - xsink1, xsink2
     - 56.8
     - 63.7
     - 62.0
   * - Top mirror
     - xtop1, xtop2
     - 45.6
     - 56.9
     - 53.9
   * - Input tail
     - xtail
     - 46.2
     - 48.0
     - 51.8
   * - Krummenacher tail
     - xktail
     - 42.4
     - 48.1
     - 48.9
   * - Leakage shot noise
     - 5 nA
     - 37.2
     - 43.0
     - 40.6
   * - Filter
     - xdiode, xseries, xreplica, xrsink, xrcancel
     - 29.3
     - 34.0
     - 45.4
   * - Cascodes
     - xcasn1, xcasn2, xcasp1, xcasp2
     - 14.0
     - 21.5
     - 23.2
   * - Reference filter
     - xref_series, xref_bypass
     - 10.8
     - 10.6
     - 15.2
   * - vref line
     - the periphery's 10 kOhm line resistor
     - 0.3
     - 0.3
     - 0.5
   * - Total
     - 
     - 197.4
     - 224.3
     - 231.7

The table comes from `signoff sim bench/blocks.toml noise_terms --corner
typical,slow,fast_mim_worst` on revision 905d6ce. The gain is 8.76, 7.58 and
7.58 mV/ke- at typical, slow and fast_mim_worst. The extracted figures of
every corner are in the README's results.

The induced gate noise of the long devices is about as large as their
channel noise. The PSP model computes it quasi-statically, so it grows with
the square of frequency above the device's own transition frequency. The
compensation device and its diode are therefore small (0.2 by 12 um, at the
W/L they had at 0.5 by 30 um), and the input pair is 0.25 um long.
Their sizes and the other levers tried at fast_mim_worst, where series and
parallel terms are about equal, are recorded in the preamplifier's design
failure notes.
