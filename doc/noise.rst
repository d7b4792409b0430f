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

Two elements of the preamplifier exist for noise alone. The gate of xin2 is
fed from vref through a filter of about 10 MOhm (xref_series, a PMOS in
triode) and 1 pF (xref_cap), whose corner near 16 kHz lies well below the
band in which the input sees series noise with a gain of (C_in + C_f)/C_f.
Without it the 10 kOhm vref line added 55 e- at typical. The series device
alone would take hundreds of microseconds to charge the capacitor from a cold
start, so xref_bypass shorts the filter in power-down. A preamplifier that is
powered up enabled reaches its operating point only after that time. The
output carries a load of about 100 fF (xload_cap) while enabled, which cuts
the noise above 10 MHz at the cost of about 18 % of the gain. It is switched
off in power-down because it lowered the power-down phase margin.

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
   * - Compensation device
     - xcomp
     - 114.7
     - 131.2
   * - Input pair
     - xin1, xin2
     - 107.2
     - 116.3
   * - Krummenacher pair
     - xkrum_out, xkrum_fbk
     - 88.5
     - 98.3
   * - Krummenacher tail
     - xktail
     - 53.2
     - 60.2
   * - Folding sinks
     - xsink1, xsink2
     - 50.6
     - 54.8
   * - Leakage shot noise
     - 5 nA
     - 46.3
     - 53.8
   * - Top mirror
     - xtop1, xtop2
     - 39.3
     - 46.9
   * - Filter
     - xdiode, xseries, xreplica, xrsink, xrcancel
     - 35.0
     - 39.5
   * - Input tail
     - xtail
     - 28.7
     - 27.5
   * - Output load switch
     - xload_n, xload_p
     - 21.6
     - 29.7
   * - Reference filter
     - xref_series, xref_bypass
     - 12.3
     - 11.9
   * - Cascodes
     - xcasn1, xcasn2, xcasp1, xcasp2
     - 10.6
     - 16.2
   * - vref line
     - the periphery's 10 kOhm line resistor
     - 0.3
     - 0.3
   * - Total
     -
     - 212.5
     - 238.1

The slow corner (ss, 1.08 V, 85 C, passives at their worst case) is the worst
of the four. The other two give 210.3 e- at slow_cold and 243.6 e- at fast.
The gain is 7.03 mV/ke- at typical and 5.97 mV/ke- at slow.

At typical, the induced gate noise of the long devices is about as large as
their channel noise, in the compensation device as well as in each
Krummenacher device and in the Krummenacher tail. The PSP model computes it
quasi-statically, so it grows with the square of frequency above the device's
own transition frequency, which is near 0.4 MHz for xcomp. Without the output
load, about 45 % of the output noise power at typical lay above 10 MHz and
49 % between 1 MHz and 10 MHz, where the signal also lies.
