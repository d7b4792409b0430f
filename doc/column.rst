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
on vfbk. It is used in place of the analog fixture (``fixtures/analog.sp``),
and every other bench keeps the periphery's own 10 kOhm and 1 pF line for
vfbk. The other pixels are not simulated. A zero-volt source between the line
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
     - 10k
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

``bench/wake_column.sp`` is the wake bench with the column fixture. It runs a
reference with pd held low, a wake after 1 ms of power-down, and a wake from
the steady power-down state (a transient from the operating point with pd
high), each with 10 ke- photons every 2 us from 1 us after pd falls, and
judges both wakes with the wake row's measurement (``laupix.post ready``).
It prints vfbk against its enabled level and the baseline against the
reference 5, 9, 19 and 39 us after wake. A last transient, with one pixel on
the line, integrates the current in the pixel's vfbk pin from 10 ns before
wake to 50 ns before the first photon, which gives the charge that one pixel
puts on vfbk. The bench is run on the drawn core (extracted, capacitance
only), with the other blocks from their schematics::

    make wake-column CORNER=slow_cold RSOURCE=1k

which runs ``signoff sim bench/crossings.toml wake_column --corner slow_cold
--at column_rsource=1k``. ``--at timed=0`` leaves out the wake after 1 ms
for quicker runs. The post then reports the missing record of that wake, and
only the steady state's figures stand.
