Column on the vfbk line
=======================

Each pixel's 2.4 pF damping capacitor (section "power-down damping" of the
preamplifier) hangs on vfbk through the precharge switches while the channel
is enabled. In power-down the switches open and the capacitor follows the
output through the damping resistor, so at the end of a power-down it sits at
the output's power-down level rather than at vfbk. On wake the switches close
again and the capacitor shares its difference from vfbk with the line. The
pixels of a column wake together, so their charges add on one line, and the
1024 capacitors (2.5 nF) then recharge from the periphery's source. The
baseline follows vfbk through the Krummenacher pair, so every threshold of the
column moves with the line until it has settled.

Column fixture
--------------

``bench/fixtures/column.sp`` is the pixel fixture with the rest of its column
on vfbk. The wake bench uses it in place of the analog fixture
(``fixtures/analog.sp``), and every other bench keeps the periphery's own
10 kOhm and 1 pF line for vfbk. The other pixels are not simulated. A zero-volt source between the line
and the pixel's vfbk pin senses everything the pixel draws, its damping
capacitor included, and a current-controlled current source copies it
``pixels - 1`` times onto the line, as identical pixels that wake and see
photons with this one. The periphery's vfbk source drives the line through
its source impedance.

.. list-table:: Parameters of the column fixture
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - column_pixels
     - 1024
     - pixels on the line, this one included
   * - column_rsource
     - 1k
     - source impedance of the periphery's vfbk source, with the line's own resistance
   * - column_cline
     - 1p
     - capacitance of the line, with any decoupling the periphery gives
   * - fbk (of the subcircuit)
     - 0.72
     - vfbk level

The copy carries the photons too, so every pixel of the column is hit at the
same time. Each photon's charge on vfbk returns as its pulse decays, and the
reference run (pd held low, same photons, same column) carries the same
disturbance, so the comparison is not moved by it.

Wake bench of a column
----------------------

The sign-off's wake bench (``bench/wake.sp``) carries the column at the
default 1 kOhm. It runs a reference with pd held low, a wake after 1 ms of
power-down and a wake from the steady power-down state (a transient from the
operating point with pd high), each with 10 ke- photons every 2 us from 1 us
after pd falls, and judges both wakes with the wake row's measurement
(``laupix.post ready``). Other source impedances are run outside CI with::

    make wake-column CORNER=slow_cold RSOURCE=10k

which runs ``signoff sim bench/crossings.toml wake_column --corner slow_cold
--at column_rsource=10k`` on the drawn core (extracted, capacitance only),
with the other blocks from their schematics.

Results
-------

Every figure in this section is from an earlier column wake deck of
revisions 8f71c23 to 36a9779, before the settle mend of the preamplifier
(design review case DR28) and before the wake schedule, on the drawn core
(extracted, capacitance only), with 1024 pixels and 1 pF of line, each at
one corner and source impedance. Some of those runs left out the wake after
1 ms, and there only the steady state is given. Every run started from a converged operating point.
Except for the 10 kOhm runs at slow and slow_cold, the runs were made before
the steady state's 5 ns step bound was moved to 10 ns before its wake. It
began 1 us early and ended just before the first photon, but those runs
completed and their figures stand. The first 10 kOhm run at slow_cold stopped
with 'timestep too small' at that photon, and was run again with the bound in
place.

.. list-table:: Charge that one pixel draws from vfbk on wake from the steady power-down state
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - Damping capacitor against vfbk at the end of power-down (mV)
     - -11.9
     - -7.0
     - -7.3
     - -27.6
   * - Charge drawn from vfbk, integrated in the pixel's vfbk pin (fC)
     - 45.5
     - 33.8
     - 33.3
     - 80.9

The capacitor sits below vfbk at the end of a power-down, so each pixel draws
charge from the line on wake. Between 55 and 75 % of the charge recharges the
capacitor, and the rest goes to the pixel's other vfbk devices as their bias
returns. With the column on the line, vfbk also swings by +12 and -52 mV for
a few ns at the edge of pdb.

.. list-table:: Baseline against the enabled reference with a 10 kOhm source, wake from the steady state (e-)
   :header-rows: 1

   * - Time after wake
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - 5 us
     - -1718
     - -1306
     - -1365
     - -2476
   * - 9 us
     - -1512
     - -1294
     - -1355
     - -1945
   * - 19 us
     - -974
     - -898
     - -920
     - -1231
   * - 39 us
     - -424
     - -451
     - -460
     - -499

The offsets are converted with the gain that the 1 kOhm run measured at the
same corner (7.72, 6.76, 6.60 and 8.18 uV/e-). With a 10 kOhm source no wake
is ready within the 41 us of the record at any corner. vfbk relaxes with a time constant of 25 us at typical, the source's
10 kOhm with the column's 2.5 nF. The wake after 1 ms gave the baseline
within 0.35 mV (45 e-) of the steady state's at typical.

.. list-table:: Wake with a 1 kOhm source (us, limit 20) and baseline 19 us after wake (e-)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - Wake after 1 ms of power-down
     - 13
     - 13
     - 17
     - 7
   * - Wake from the steady power-down state
     - 11
     - 13
     - 13
     - 7
   * - Baseline 19 us after wake, after 1 ms
     - -46
     - -56
     - -87
     - 24
   * - Baseline 19 us after wake, steady state
     - -22
     - -56
     - -50
     - 23

The sign-off run of revision f015228 gave a wake of 11, 7, 15 and 5 us
after 1 ms at typical, slow, slow_cold and fast with the periphery's own
line, so on that revision the column at 1 kOhm cost up to 6 us (at slow).
On the present design the sign-off wake bench, which carries the column at
1 kOhm, gives the figures in the datasheet's table of electrical
characteristics. At slow_cold, where
the wake is longest, the steady state's wake is 21 us with a 1.5 kOhm or
2 kOhm source, and the baseline 19 us after wake is 101 and 106 e- below the
reference.

Source impedance of vfbk
------------------------

The datasheet states the limit that these runs set: the vfbk line of a
column, with its source, must present at most 1 kOhm, the line's own
resistance included, for the wake row to hold with the column's charge. A
precharge through a high-value device would spread the same charge over time,
but on a 10 kOhm line it needs about 0.6 GOhm in every pixel at every corner
to keep vfbk within 0.3 mV (design failure note on the damping charge of a
column on vfbk), so that mend is not taken.
