Trim over temperature
=====================

Each discriminator's threshold is trimmed by a 5-bit DAC whose unit current
is a copy of the periphery's vtrim master. The trim step in electrons
follows temperature (154 e- at fast_cold and 210 e- at fast_passives_worst,
trimdac_lsb bench at the crossings), and the offsets that the codes cancel
move with temperature as well. Codes found at one temperature therefore
leave a larger dispersion at another. The sign-off's trim rows (at most
120 e- rms after trim) are judged at typical and 27 C, where the codes are
found. The figures here are off CI, reported and not gated.

Method
------

The trim search of the sign-off (``laupix.trim``) finds the codes of 30
mismatch samples at typical (tt, 1.2 V, 27 C). The same samples are then run
at 0 and 85 C, typical process and supply, with each sample's own codes and no
search (``laupix.trim --codes``). Each run measures the gain with a 10 ke-
photon and ramps the threshold at 2 kV/s, as the search's fine ramps do,
from 12 mV below to 16 mV above the run's own baseline. The whole record is
made by::

    make trim-temperature

which runs::

    signoff sim signoff/laupix.toml trim --corner typical -j 2 --out build/trim-temperature/search
    python3 -m laupix.trim --collect build/trim-temperature/search/spec/trim > build/trim-temperature/codes.txt
    signoff sim bench/crossings.toml trim_fixed --corner typical_cold,typical_hot -j 2 --out build/trim-temperature/fixed
    python3 -m laupix.trim --report build/trim-temperature/fixed/spec/trim_fixed

The codes file gives each sample's codes under its mismatch seed, and the
fixed-code run takes the seed from its own corner header. signoff seeds
sample N with ``.option seed=N`` at every corner, and the headers of a
sample at 27, 0 and 85 C differ only in their title and ``.temp`` line, so
the draw is the same at the three temperatures. Sample 1 at 27 C, run twice
in two separate searches, gave the same untrimmed low threshold
(5842.96 e-) and the same codes. The fixed-code run at 27 C on samples 1 and 2
(``signoff sim bench/crossings.toml trim_fixed --corner typical --samples 2``)
gave the search's baselines (709.16 and 711.19 mV) and gains to the last
digit, and the difference between the two samples' trimmed thresholds within
0.5 e- of the search's (low and high).

At 0 and 85 C the global threshold is placed, as the periphery would place it
for the array at its operating temperature, where it centres the 30 trimmed
thresholds on the target (6 or 16 ke-). Only the spread about that mean is
then the trim's. At 27 C the figures are those of the search, whose global
level comes from the pixel without mismatch. The mean of the 30 samples lies
within a few tens of electrons of that level, which moves the sigma by less
than 1 e-.

Results
-------

The codes were found by the search of revision 4f5fb00 and measured at 0
and 85 C on revision d08522c, whose search is unchanged. The preamplifier
core and the test capacitor come from their extracted layouts (capacitance
only), the bias block, discriminators and trim DACs from their schematics.
Every sample at every temperature completed from a converged operating point,
and no code of the search stood at 0 or 31.

.. list-table:: Threshold dispersion after trim, 30 samples, typical process and supply, codes found at 27 C (e- rms)
   :header-rows: 1

   * - Threshold
     - 0 C
     - 27 C
     - 85 C
   * - Low, 6 ke-
     - 54.1
     - 44.9
     - 116.1
   * - High, 16 ke-
     - 56.7
     - 39.6
     - 116.5
   * - Largest distance of a sample from 6 ke-, low threshold
     - 110
     - 122
     - 230
   * - Largest distance of a sample from 16 ke-, high threshold
     - 116
     - 113
     - 315

Before trim the dispersion at 27 C is 526 e- (low) and 514 e- (high). At
85 C the codes found at 27 C leave 116 e- on both thresholds, within 4 e- of
the specification's 120 e- that holds at 27 C, and 6 (low) and 7 (high) of the
30 samples lie more than 150 e- from the target. At 0 C the dispersion is
54 and 57 e-, against 45 and 40 e- at 27 C. The thresholds must therefore be
trimmed at the operating temperature, as they must be at the operating
leakage, for the dispersion at 27 C to hold across 0 to 85 C.
