Laupix pixel channel
====================

Laupix is a photon-counting pixel channel for a hybrid X-ray detector with a
bump-bonded silicon sensor that collects holes. It is a hard macro on IHP
SG13G2 (sg13_lv devices) for a supply of 1.08 to 1.32 V and a temperature of
0 to 85 C, and it is tiled under every bump of the sensor. A Krummenacher
charge preamplifier with leakage compensation turns each photon's charge into
a negative pulse on its baseline. Two discriminators, each with a 5-bit trim
DAC, compare the pulse with two global thresholds, and the pixel logic counts
the photons whose charge falls between them in a 13-bit pseudo-random counter.
The counter is also the pixel's shift register, through which the count is
read and the configuration written. Between exposures the channel is powered
down with its preamplifier loop kept closed, so that the leakage compensation
holds through a power-down of any length.

Block diagram
-------------

::

     sensor ──in──┬── csa ──out──┬── disc (low)  ──disc_l──┐
     100 fF       │  Cf 25 fF    │   OTA + current comp.   ├── pixel_logic: window, veto,
     leakage      │  Krummenacher│                         │   13-bit LFSR, shutter, shift,
     vtest ─ testcap (8 fF)      └── disc (high) ──disc_h──┘   configuration latches
                                     ▲ trimdac (5 bit) x 2 ◄── trim_l, trim_h
     bias: mirrors of vbn, vkrum and vtrim; pd keeps the preamplifier loop alive

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 18 64

   * - Block
     - Source
     - Function
   * - Preamplifier
     - ``spice/csa.sp``
     - Folded-cascode OTA with a PMOS input pair, a 25 fF MIM feedback
       capacitor, a Krummenacher pair for the constant-current return, and a
       compensation device that supplies the sensor's leakage through a filter
       of 30 to 130 us over the corners. Drawn and extracted.
   * - Discriminator (two)
     - ``spice/disc.sp``
     - OTA gain stage driving a current comparator with hysteresis, CMOS
       output at the logic supply.
   * - Trim DAC (two)
     - ``spice/trimdac.sp``
     - 5-bit binary-weighted current sink into the comparator node, each unit
       a device of its own for matching.
   * - Bias
     - ``spice/bias.sp``
     - Mirrors of the periphery's master gates into every branch, cascode
       bias, and the power-down switching.
   * - Test capacitor
     - ``spice/testcap.sp``
     - 8 fF MIM capacitor from the test line through a transmission gate
       enabled by test_en, its line-side plate grounded when disabled. Drawn
       and extracted.
   * - Pixel logic
     - ``rtl/pixel_logic.sv``
     - Window logic, 13-bit LFSR counter and shift register, shutter and
       shift modes, configuration latches. Kit standard cells.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Port
     - Kind
     - Nominal
     - Use
   * - vdda, vssa
     - supply
     - 1.2 V
     - analog supply
   * - vddd, vssd
     - supply
     - 1.2 V
     - logic supply, also the level of every digital port
   * - in
     - analog
     - at vref
     - sensor bump; hole charge flows in
   * - vref
     - analog in
     - 0.55 V
     - non-inverting input of the preamplifier, the DC level of in
   * - vfbk
     - analog in
     - 0.72 V
     - output baseline, through the Krummenacher pair
   * - vthl, vthh
     - analog in
     - below vfbk
     - global low and high thresholds
   * - vbn
     - analog in
     - 1 uA master
     - gate of the periphery's NMOS diode for the master bias
   * - vkrum
     - analog in
     - 60 nA master
     - gate of the periphery's NMOS diode for the Krummenacher tail
   * - vtrim
     - analog in
     - 12.1 nA master
     - gate of the periphery's NMOS diode for the trim DAC unit
   * - vtest
     - analog in
     - 0.2 V rest
     - test pulse line
   * - pd
     - digital in
     -
     - 1 powers the channel down
   * - clk
     - digital in
     - 50 MHz
     - shift clock
   * - rst_n
     - digital in
     -
     - 0 resets the counter to its seed and the configuration to its reset
       value
   * - shutter
     - digital in
     -
     - 1 acquires, 0 shifts
   * - din, dout
     - digital in, out
     -
     - serial data from the previous pixel and to the next
   * - load
     - digital in
     -
     - configuration strobe, taken only with shutter at 0

The periphery drives each master gate from a diode-connected device and
every level from a source, each through about 10 kOhm and 1 pF of line. The
figures of this datasheet hold with each pixel on masters of its own, as the
benches model them. A master line shared by N pixels needs N times the listed
current from an N times wider diode, through a line of 1/N the resistance. A
column on one master of the listed current does not work, because the gate
currents of the pixels' long vkrum devices (the Krummenacher tail and the
trickle devices) add up to more than that master's current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Nominal
     - Greatest
   * - Supply vdda, vddd (V)
     - 1.08
     - 1.2
     - 1.32
   * - Temperature (C)
     - 0
     - 27
     - 85
   * - Sensor capacitance at in (fF)
     -
     - 100
     -
   * - Sensor hole leakage (nA)
     - 0
     - 5
     - 5
   * - Photon charge for the nonlinearity figure (ke-)
     - 1
     -
     - 30

Operation
---------

A hole charge Q pulls the preamplifier output down from vfbk by about
Q/Cf. While the Krummenacher pair is linear the output decays with
tau_f = Cf/gm_k, and the peak falls short of Q/Cf by the ballistic deficit
of the rise against tau_f. Past the pair's linear range the output returns
at the constant current (Ikrum - Ileak)/2. The compensation device supplies
the leakage, and the loop settles with the pair unbalanced by the leakage,
so the baseline and every threshold in charge move with it (see Baseline
shifts).

Each discriminator trips when the output crosses its threshold. The window
logic counts a photon on the falling edge of disc_l unless disc_h rose while
disc_l was high. In single-threshold mode disc_h is ignored and every photon
above the low threshold counts. The counter is a Fibonacci LFSR,
x^13 + x^4 + x^3 + x + 1, loaded with the seed 0x1FFF on reset and when
shutter rises. It stops 8190 counts after the seed, which reads as full
scale. A count is decoded by stepping the LFSR from the seed until it
matches (``laupix.lfsr``).

Configuration
-------------

The 13 configuration bits are shifted into the counter register on din with
shutter at 0, bit 12 first, and copied into latches while load is high. The
latches follow the register while load is high and hold its word from the
falling edge of load. In a chain the word of the last pixel is shifted in
first, and the count of each pixel leaves on dout while the next word enters,
so one pass of 13 clocks a pixel reads the counts and writes the
configuration. Reset sets the configuration below.

.. list-table:: Configuration word
   :header-rows: 1
   :widths: 10 16 12 62

   * - Bit
     - Name
     - Reset
     - Meaning
   * - 12
     - single
     - 0
     - 1 selects single-threshold mode, in which disc_h is ignored and every
       photon above the low threshold counts
   * - 11
     - test_en
     - 0
     - 1 connects the test capacitor to vtest
   * - 10
     - mask
     - 0
     - 1 stops the pixel from counting
   * - 9:5
     - trim_h
     - 16
     - high threshold trim code, bit 9 most significant
   * - 4:0
     - trim_l
     - 16
     - low threshold trim code, bit 4 most significant

.. list-table:: Shift, load and shutter timing, as the benches drive it
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Value
   * - clk
     - 50 MHz, 10 ns high
   * - din
     - changes 10 ns before each rising edge of clk and is held 10 ns after
       it
   * - load
     - rises 20 ns after the last rising edge of clk, with clk held, and is
       40 ns wide
   * - shutter
     - clk is held for one period around each shutter edge

The following rules must be kept by the periphery, because the logic does not
enforce them:

- load and test_en change only with shutter at 0. A load with shutter at 1 is
  ignored, because a trim or test_en that changes during an exposure injects
  charge at the input.
- load must be low at both edges of shutter. A load high at the rising edge
  races the counter's seed, and one high at the falling edge loads the count
  as a configuration.
- load must be low when rst_n is released, or the latches take the seed (all
  ones).
- A load held high while clk shifts lets the trims pass through the
  intermediate codes. The latches then hold the word in the register at the
  falling edge of load.
- Turning test_en on steps the test plate and injects about 10 ke- at the
  input, so the configuration is loaded at least 0.5 us before the shutter
  opens.

The logic was taken through the kit's stock OpenROAD flow (``make flow``,
``flow/``) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5 % derate. The constraints time clk at 50 MHz and the photon
clock on disc_l at 1 MHz, with the pixel chain's din and dout each given half
a period. rst_n, disc_h and the configuration outputs are excluded, with the
reasons in ``flow/pixel_logic.sdc``. The slacks and route violations are in
the table of electrical characteristics.

Threshold calibration
---------------------

The thresholds are global levels that the periphery places from a test-pulse
scan, which sees each discriminator's own gain and offset. The test
capacitor is first measured as charge per volt of the test line. Test pulses
of 5 and 15 ke- through it are then scanned with both thresholds, bisecting
each threshold to about 20 e-, which gives each discriminator's gain
(threshold volts per electron) and its threshold at zero charge. The low and
high thresholds are set at the zero-charge threshold less 6000 and 16000
times the gain. The count benches do exactly this at every corner before they
count (extracted core and test capacitor, ``count`` bench, figures below from
the sign-off run of revision ade8f82 on a clean clone).

.. list-table:: Threshold scan of the count bench (both discriminators alike, no mismatch)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - Test capacitor (fF)
     - 8.59
     - 9.36
     - 9.36
     - 7.83
   * - Gain at the threshold (uV/e-)
     - 7.01
     - 6.25
     - 5.88
     - 7.83
   * - Zero-charge threshold against the baseline (e-)
     - +388
     - +290
     - +500
     - -29
   * - Bisection interval (e-)
     - 20
     - 22
     - 24
     - 18
   * - Low threshold below the baseline (V)
     - 0.0393
     - 0.0357
     - 0.0323
     - 0.0472
   * - High threshold below the baseline (V)
     - 0.1094
     - 0.0983
     - 0.0911
     - 0.1255

The zero-charge threshold is the level at which a pulse of no charge would
just fire, and a positive figure lies above the baseline, so the placed
thresholds sit 5500 to 6030 e- and 15500 to 16030 e- of pulse below the
baseline.

The gain seen at the threshold is 2 to 5 % below that of the pulse peaks,
because the discriminators fire only once the output has passed the
threshold by up to 7.5 mV. A configuration load that changes a trim code
disturbs the trim DACs' gate line, which settles with a time constant of
about 6 us, so a scan or an exposure should start some 20 us after such a
load.

The scan places the thresholds in test-pulse charge: a step through the test
line and the test capacitor. A photon whose charge the sensor delivers faster
than the test line's step peaks higher, so thresholds meant as photon energies
are checked with photons.

Power-down and wake
-------------------

With pd at 1 the bias block switches the preamplifier OTA to a trickle
branch of about 20 nA, keeps the Krummenacher tail and the compensation
device at their operating currents, and turns the discriminators and the
trim DACs off. The preamplifier loop stays closed, so the compensation node
and the baseline are held by the loop for any length of power-down, with no
sampled node to droop. On wake the OTA's bias lines settle in 2 to 3 us. The
compensation filter is opened on wake and closed again as the settle node
ramps down on a copy of the folding sinks' bias, so that the dip of the
output while the bias lines settle is not kept as a baseline step.

The table gives every node that moves in power-down, as its steady
power-down level less its enabled level and the time constant with which it
approaches that level (schematic, ``pd_nodes`` block bench of revision
ade8f82, ``signoff sim bench/blocks.toml pd_nodes --corner CORNER``). The
fast column comes from an earlier run of the same bench on revision ad57714,
whose settle sink still followed vbr and whose damping device had its bulk on
vdda, because the bench stops at the rising edge of pd at fast on the present
revision. Every node is within 5 uV of its steady level after 1 ms at
typical, slow and slow_cold.

.. list-table:: Nodes in power-down: steady level against enabled (mV) / time constant (us)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Node
     - Typical
     - Slow
     - Slow_cold
     - Fast
   * - hold
     - -0.018 / 105
     - -0.015 / 166
     - -0.001 / 129
     - -0.21 / 40
   * - diode
     - -0.018 / 72
     - -0.015 / 138
     - -0.001 / 117
     - -0.21 / 37
   * - out
     - 0.15 / 79
     - 0.30 / 102
     - -0.008 / 123
     - 3.7 / 54
   * - in
     - 3.5 / 66
     - 3.8 / 73
     - -0.49 / 97
     - 12.2 / 57
   * - damp
     - -11.9 / 6
     - -7.0 / 10
     - -7.3 / 8
     - -26.3 / 7
   * - vref_pair
     - 0.012 / 2
     - 0.019 / 16
     - 0.021 / 40
     - 0.021 / 1
   * - fold1, fold2
     - -281 / 1
     - -323 / 2
     - -247 / 1.5
     - -311 / 0.8
   * - mirror
     - 209 / 6
     - 251 / 7
     - 245 / 6
     - 196 / 5
   * - tail
     - -228 / 12
     - -263 / 15
     - -202 / 13
     - -262 / 11
   * - vbp
     - 254 / 9
     - 296 / 11
     - 231 / 9
     - 288 / 8
   * - vbns
     - -393 / 4
     - -456 / 5
     - -349 / 5
     - -471 / 4
   * - vcn
     - -442 / 3
     - -520 / 4
     - -398 / 4
     - -496 / 2
   * - vcp
     - -547 / 0
     - -385 / 0
     - -384 / 0
     - -722 / 0
   * - vbr
     - 0.002 / 18
     - 0.001 / 24
     - 0.000 / 20
     - 0.16 / 10
   * - settle
     - 1199 / 0
     - 1080 / 0
     - 1080 / 0
     - 1319 / 0

A time constant of 0 is a node that a switch sets at the edge of pd. The
slowest nodes are the filter (hold, diode) and the loop around it (out, in),
which move by less than 4 mV at every corner except fast, where the trickle
OTA leaves in 12 mV above vref. The filter corrects that once it closes after
wake. The damping capacitor (damp) sits 7 to 27 mV below vfbk at the end of a
power-down and draws its charge back from vfbk on wake (see vfbk of a
column below).

Power-on
~~~~~~~~

The start-up figures are for supplies ramped over 10 us from discharged nodes
with pd held high until 20 us after the ramp, then low. Power-on with pd low
takes longer, so pd is held high through power-on.

Wake schedule
~~~~~~~~~~~~~

On wake the output falls by about 200 mV and rings above its baseline before
it settles, and the discriminators would count the ring. The shutter must
therefore be opened no sooner than 4 us after pd falls. The output is within
1 ke- (8 mV) of its enabled baseline 2.1, 3.7, 2.7 and 2.2 us after pd falls
at typical, slow, slow_cold and fast, after 1 ms of power-down and from the
steady power-down state alike (schematic, ``wake_probe`` block bench of
revision ade8f82; at fast the bench stops at the sharp rising edge of pd, and
the fast figure comes from a run with pd rising over 100 ns). The filter
stays open for 4.3, 5.8, 5.7 and 3.3 us after wake at the same corners (time
until the settle switch's conductance has fallen tenfold, same bench, steady
power-down state).
The discriminators are also blanked for about 1 us after wake.

The wake time is measured from pd falling, with 10 ke- photons every 2 us
from 1 us after pd falls and the shutter opened 4 us after pd falls, until
every later photon counts exactly once and the baseline stays within 100 e-
of a run of the same photons with pd held low. Every counted edge from pd
falling is judged, so a count between photons or two in one photon's slot
delays the wake time. The wake bench runs 1 ms of power-down and the steady
power-down state (a transient from the operating point with pd high, which
stands for a power-down of any length) in one deck, and counts each in
window and in single-threshold mode with two copies of the logic on the same
discriminators. The row takes the worst of the four, with the rest of a
1024-pixel column on vfbk through a 1 kOhm source. The wake after 10 ms of
power-down is recorded with the crossings.

vfbk of a column
~~~~~~~~~~~~~~~~

The 1024 damping capacitors of a column (2.5 nF) hang on vfbk while the
channel is enabled, and on wake each pixel draws 33 to 81 fC from vfbk
(extracted core, column wake bench). The pixels of a column wake together, so
vfbk dips and recovers with the source impedance and the column's 2.5 nF, and
every baseline follows it. The vfbk line of each column must therefore be
driven from a source of at most 1 kOhm, the line's own resistance included.
With a 10 kOhm source the baseline comes back up to 2500 e- low and relaxes
over about 25 us. The runs are described in the column reference.

.. figure:: wake.png

   Preamplifier output on wake after 1 ms of power-down and from the steady
   power-down state, against the same photons with pd held low (wake bench at
   typical, extracted core, column on a 1 kOhm vfbk source, from the run
   named in the title).

Electrical characteristics
--------------------------

The tables below give each row of the specification with its least, typical
and greatest value over the corners it runs at. The corners are typical
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, 0 C) and
fast (ff, 1.32 V, 85 C), with worst-case passives at slow and slow_cold and
best-case passives at fast, and the drawn core adds fast_mim_worst (ff,
1.08 V, 85 C, worst-case passives). Every channel bench simulates the
preamplifier core and the test capacitor from their extracted layout
(capacitance only) and the bias block, discriminators and trim DACs from their
schematics with estimated wire loads. The logic is co-simulated from its RTL
in Verilator. ENC is an estimate from .noise, because ngspice's devices are
silent in a transient. Photons in the benches are current pulses into in that
deliver their charge in 5 ns (1 ns edges and a 4 ns top). The start-up row is
for the power-on sequence given under Power-down and wake.

.. include:: characteristics.rst

ENC is worst at fast_mim_worst, where the fast transistors meet the largest
MIM capacitors, and the drawn core's sign-off holds it within the
specification's 250 e- there too. The 225 e- aimed at for margin at that
corner is not reached and stands in the sign-off's pending list.

.. figure:: pulses.png

   Output for photons of 1 to 30 ke- from the sensor (linearity bench at
   typical, extracted core).

.. figure:: linearity.png

   Residual of the peak from the least-squares line, in percent of the line at
   30 ke-, with the gain of the fit (linearity bench at every corner,
   extracted core).

.. figure:: scurves.png

   S-curves of the channel model for a 10 ke- photon, with the model's ENC at
   each corner (parameters from the model bench at each corner). ENC is the
   span between the 2.25 % and 97.75 % points divided by four.

.. figure:: noise.png

   Series and parallel parts of the model's noise, with the leakage's shot
   noise alone, beside the .noise figure of the extracted core (model bench
   at every corner).

The channel model, its parameters at every corner and its records (linearity
to 100 ke-, a threshold-scan spectrum and the trim of a 1000-pixel array) are
described in the channel model reference.

Baseline shifts
---------------

The compensated leakage leaves the Krummenacher pair unbalanced by the
leakage, so the baseline moves by about Ileak x tau_f / 2 in charge. Every
threshold moves with it, and the thresholds must therefore be trimmed at the
operating leakage. Each photon also disturbs the compensation filter, which
leaves the output above its baseline by about tau_f/tau_c of the peak until
the filter recovers, so the baseline moves with the photon rate. The model
scales that disturbance to a train of 30 photons on the transistors in the
same run.

.. include:: baseline-shifts.rst

Trim over temperature
---------------------

The trim step in electrons and the offsets that the codes cancel both move
with temperature, so the thresholds must be trimmed at the operating
temperature. With the codes of 30 mismatch samples found at 27 C, the
dispersion after trim at typical process and supply is as below (extracted
core, ``make trim-temperature``, codes from revision 4f5fb00 and fixed-code
runs on revision d08522c, global threshold recentred at each temperature).

.. list-table:: Dispersion after trim with codes found at 27 C (e- rms)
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

Layout
------

The preamplifier core (csa with Cf) and the test capacitor are drawn by
``layout/core.py``, a klayout.db script that places the kit's PCells and
wires them with explicit metal. Both pass the kit's KLayout DRC and an LVS
by Magic and netgen in the sign-off of the drawn core, and the channel is
simulated with their extracted capacitance. The core measures 107 um by
97 um and the test capacitor 24 um by 9 um. The bias block, the
discriminators, the trim DACs and the logic are not drawn, and their
schematics carry estimated wire loads. The logic's trial placement and
route in the OpenROAD flow takes 56 um by 56 um.

.. figure:: layout-csa.png

   Preamplifier core, drawn by ``layout/core.py`` and rendered by
   ``make layout-picture``.

Comparison with Medipix2
------------------------

The table places Laupix beside the published figures of the Medipix2 pixel
for hole collection (Medipix2, a 64k pixel readout chip with 55 um square
elements working in single photon counting mode, section III and its table
of preamplifier characteristics). The Medipix2 figures are measurements of
a 0.25 um chip at 2.2 V, and the Laupix figures are simulations at the worst
corner where a row runs at several. Medipix2 trims each threshold with 3
bits, Laupix with 5.

.. include:: comparison.rst

Generated figures
-----------------

The tables included above and the plots are written by::

    make datasheet RUN="the run that made the figures"

from the sign-off runs in ``build/signoff``, which ``make test`` leaves.
