Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that
the supply and temperature ranges allow beyond the four sign-off corners. The
corners are defined in ``bench/crossings.toml``. Every figure below is from
the schematic (the block benches hold each block alone), made by::

    make crossings

which runs::

    signoff sim bench/crossings.toml disc_delay trimdac_lsb testcap_pass bias_pd linearity \
        --corner fast_cold,fast_hot_low,slow_passives_best,fast_passives_worst
    signoff sim bench/crossings.toml wake_10ms --corner fast --at asleep=10m

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_passives_best
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - fast_passives_worst
     - ff
     - 1.32 V
     - 85 C
     - wcs

Slow and cold (ss, 1.08 V, 0 C) is the sign-off corner slow_cold, so it is
not repeated here.

Results
-------

Every run converged without the transient-op fallback, and no block stopped
working. The discriminator counted one pulse for each test charge in every
case, and no pulse on wake.

.. list-table:: Block benches at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - fast_cold
     - fast_hot_low
     - slow_passives_best
     - fast_passives_worst
   * - Discriminator delay, low and high, 6.4 mV overdrive (ns)
     - 28.0, 27.6
     - 19.6, 19.9
     - 34.0, 34.3
     - 21.4, 21.7
   * - Discriminator supply, enabled (uA) and power-down (nA)
     - 2.01, 0.55
     - 2.03, 11.9
     - 1.87, 0.72
     - 2.08, 12.6
   * - Trim LSB (mV, e-)
     - 1.00, 154
     - 1.31, 202
     - 1.24, 190
     - 1.36, 210
   * - Trim span, codes 0 to 31 (e-)
     - 4777
     - 6262
     - 5900
     - 6508
   * - Trim offset at mid-code (e-)
     - 85
     - 735
     - -69
     - 654
   * - Mid-code step (LSB)
     - 0.95
     - 0.99
     - 1.01
     - 0.99
   * - Discriminator hysteresis (e-)
     - 238
     - 246
     - 370
     - 238
   * - Test plate shortfall at 0.7 V (e-)
     - 0
     - 0.09
     - 0
     - 0.06
   * - Preamplifier and bias supply, enabled (uA) and power-down (nA)
     - 15.66, 145.0
     - 14.34, 146.1
     - 13.57, 145.9
     - 15.00, 148.8
   * - Peak nonlinearity, 1 to 30 ke- (%)
     - 1.29
     - 0.30
     - 0.95
     - 0.37
   * - Gain (mV/ke-) and 10 to 90 % rise (ns)
     - 9.62, 15.0
     - 8.81, 20.6
     - 8.83, 21.5
     - 7.41, 17.8

The block benches have no limits of their own. The figures that bear on a
row stay within it: the nonlinearity is under 3 %, and the trim span covers
the untrimmed dispersion (504 and 682 e- rms, low and high, at typical) with room at every
crossing. The mid-code trim offset of 650 to 735 e- at the fast crossings
is taken up by the trim search like any other offset.

Wake after 10 ms of power-down
------------------------------

The wake bench with 10 ms of power-down at the fast corner (schematic) gave
19 us against the 20 us of the wake row, with every photon counted once
(``make crossings``, second command). That run was made on a revision whose
filter settle sink had a switch at its source, which was later removed for the
loop's power-down operating point, so it stands in the pending list until it
is repeated on the present revision. The first attempt stopped at the
sign-off tool's limit of 30 minutes for one bench, because the whole 10 ms
ran at a 20 ns step limit; the wake deck now runs at 100 ns and the
power-down takes about 15 minutes.

The block benches above were run before the filter's wake switches and the
headroom sizes of the preamplifier (wider top mirror and PMOS cascodes, a
narrower tail diode). The bias and linearity figures are not repeated on the
present revision yet.
