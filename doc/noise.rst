Preamplifier noise
==================

The equivalent noise charge is the preamplifier's output noise from a .noise
analysis (1 kHz to 1 GHz, at ``xchan.out``) divided by the gain that a 2 ke-
photon from the sensor gives in a transient of the same deck. The sensor is
100 fF with 5 nA of leakage, whose shot noise is added through a noiseless
transconductance because the ideal leakage source makes none. The figures are
from the schematic with the estimated wire loads (20 fF at the input, 10 fF at
the output) and are an estimate, as every .noise figure of this channel is.
No shaper follows the preamplifier, so the whole output band counts.

Each term is the root sum of squares of the channel (``idid``), flicker and
induced gate (``igig``) noise of its devices, printed by the noise bench
(``noise.enc_*_e``). The terms do not add up to the total exactly, because the
discriminators, the bias lines and the test capacitor switch contribute a few
electrons that no term lists.

.. list-table:: ENC by term, noise bench, schematic (e- rms)
   :header-rows: 1
   :widths: 30 40 15 15

   * - Term
     - Devices
     - Typical
     - Slow
   * - Input pair
     - xin1, xin2
     - 128.5
     - 140.6
   * - Compensation device
     - xcomp
     - 99.1
     - 114.3
   * - Krummenacher pair
     - xkrum_out, xkrum_fbk
     - 81.5
     - 90.8
   * - Folding sinks
     - xsink1, xsink2
     - 65.6
     - 71.4
   * - vref line
     - the periphery's 10 kOhm line resistor
     - 55.1
     - 57.7
   * - Input tail
     - xtail
     - 49.5
     - 49.4
   * - Top mirror
     - xtop1, xtop2
     - 48.7
     - 59.3
   * - Krummenacher tail
     - xktail
     - 43.8
     - 49.9
   * - Leakage shot noise
     - 5 nA
     - 38.1
     - 44.5
   * - Filter
     - xdiode, xseries, xreplica, xrsink, xrcancel
     - 29.1
     - 32.2
   * - Cascodes
     - xcasn1, xcasn2, xcasp1, xcasp2
     - 14.9
     - 23.6
   * - Total
     -
     - 226.0
     - 251.5

The slow corner (ss, 1.08 V, 85 C, passives at their worst case) is the worst
of the four. The other two give 225.4 e- at slow_cold and 250.0 e- at fast.
The gain is 8.57 mV/ke- at typical and 7.30 mV/ke- at slow.

At typical, the induced gate noise of the long devices is about as large as
their channel noise: 73 e- of the compensation device's 99 e- against 67 e- of
channel noise, and about 33 e- in each Krummenacher device and in the
Krummenacher tail. The PSP model computes it quasi-statically, so it grows
with the square of frequency above the device's own transition frequency,
which is near 0.4 MHz for xcomp. About 45 % of the output noise power at
typical lies above 10 MHz and 49 % between 1 MHz and 10 MHz, where the signal
also lies.
