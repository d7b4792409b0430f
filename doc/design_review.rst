Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
A second review of the plan added cases R1 and R2. The table keeps each
failing case with its severity, the fix taken and the test or run that covers
it. Rows whose test belongs to a part not built yet name that part, and the part
stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A sampled compensation node leaks in power-down (about 0.1 mV/us at the
       fast corner at 85 C), so the thresholds move by hundreds of electrons
       within 100 us.
     - blocking
     - The preamplifier loop stays closed in power-down on a trickle branch,
       with the Krummenacher tail and the compensation device at their
       operating currents. Wake includes the baseline within 100 e-.
     - ``wake`` row after 1 ms of power-down and from the steady power-down
       state at every corner, ``startup`` row. The off-CI wake after 10 ms at
       slow_cold gives 11 us (extracted core, ``make wake-long``).
   * - DR2
     - A shutter edge hands the counter clock between disc_l and clk with a
       glitch, so an exposure that ends inside a photon reads a random state.
     - serious
     - Each clock is gated by shutter latched while that clock is idle, and
       the periphery holds clk idle for one period around each shutter edge.
     - ``logic_bench``: shutter edges before, inside and after photons.
   * - DR3
     - The compensation leaves the Krummenacher pair unbalanced by the leakage,
       which moves every threshold by about Ileak x tau_f / 2 (1.9 ke- at 5 nA).
     - serious
     - Stated in the datasheet and carried by the model. Trimming is done at
       the operating leakage.
     - ``trim`` bench prints the shift between 0 and 5 nA. The ``model``
       bench prints the model's shift at every corner (1.4 to 2.1 ke- at
       5 nA, model reference).
   * - DR4
     - Single-threshold mode by ordering the thresholds is a race between the
       two comparators for large charges.
     - serious
     - A configuration bit removes disc_h from the window logic.
     - ``logic_bench`` with disc_h 0.1 to 5 ns after disc_l in single mode,
       ``count_typical`` in single mode at high trim codes 0 and 31.
   * - DR5
     - The all-zero word is a fixed point of the counter, and 8191 photons wrap
       silently.
     - serious
     - A fixed non-zero seed on reset and on shutter rise. The counter stops
       at full scale, 8190 counts after the seed.
     - ``logic_bench`` after a zero readout, a zero configuration and reset,
       with 8190, 8191 and 8200 events. ``logic_reset`` checks the seed.
   * - DR6
     - With only a configuration of kind models, DRC and LVS of the drawn core
       never run.
     - blocking
     - The drawn core gets a configuration of kind analog.
     - Not built yet: the preamplifier core is not drawn.
   * - DR7
     - The noise budget left out the folding sources, the Krummenacher tail and
       the compensation device.
     - serious
     - Those devices are in strong inversion, and the budget lists each term.
     - ``noise`` bench prints each device's contribution.
   * - DR8
     - Each photon disturbs the compensation filter, and with a short filter
       time constant the 1% return takes microseconds.
     - serious
     - Filter time constant of at least 40 us, held at typical, slow and
       slow_cold. At fast it is 29 us, which the return row and the model's
       train show to hold (DR22). The recovery run lasts 150 us.
     - ``return`` row at every corner, ``train`` row at every corner.
   * - DR9
     - Untrimmed dispersion near 900 e- with an LSB near 100 e- clips samples
       at the code limits.
     - serious
     - Matched devices at least 0.5 um wide, LSB near 180 e-.
     - ``trim_low`` and ``trim_high`` rows. The bench prints the samples at a
       code limit.
   * - DR10
     - A single NMOS test enable cannot pass a 0.7 V test line at 1.08 V.
     - minor
     - Transmission gate driven at vddd.
     - ``count`` row at slow and slow_cold, ``testcap_pass`` bench.
   * - DR11
     - The trim rows named no corners.
     - not a fault
     - Rows with samples run at the typical corner only.
     - Sign-off prints the trim rows at typical only.
   * - DR12
     - Long power-down switches leak more, because a long NMOS has the lower
       threshold in this kit.
     - serious
     - Power-down switches of minimum length, PMOS where the branch allows.
     - ``pd_current`` row at the fast corner.
   * - DR13
     - The Krummenacher pair cannot stay linear to 30 ke-.
     - minor
     - Accepted. The saturation near the top of the range costs little.
     - ``nonlinearity`` row at every corner.
   * - DR14
     - Changing test_en or the configuration moves the test plate and injects
       charge inside the window.
     - minor
     - test_en and the configuration change only with shutter at 0.
     - The counting benches shift the configuration in and load it with
       shutter at 0. ``logic_bench`` checks that a load with shutter high is
       ignored.
   * - R1
     - With thresholds close together and a large photon, disc_h can rise
       before disc_l, so a veto taken from disc_h rising while disc_l is high
       misses it and a photon above the window counts.
     - serious
     - The veto is set by the level of disc_h, whichever output rises first.
       It is cleared by the next rising edge of disc_l with disc_h low, which
       comes after the count decision and after both outputs were low.
     - ``logic_bench``, group ``veto_edge_order``: disc_h 0.1 to 5 ns before
       and after disc_l.
   * - R2
     - Shutter falling during a photon leaves the photon clock enabled into
       readout, so a late disc_l edge lands among the shift edges.
     - serious
     - A falling shutter forces the photon clock idle whatever disc_l does.
       The photon in progress is not counted.
     - ``logic_bench``, groups ``shutter_fall`` and ``stuck_disc_l``: shutter
       falling while disc_l is high and while disc_l is stuck high.

The first whole channel was reviewed again from its netlists, its benches and
the logs of a clean-clone run. Cases DR15 to DR22 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - The operating point of the whole channel converged weakly. Gmin
       stepping failed in nearly every run, runs fell back to a transient
       operating point that left the compensation node unsettled, and at
       slow_cold the fallback ended in NaN, so four rows had no figure there.
     - blocking
     - Every node has a 1 TOhm shunt and every bench uses the sparse solver.
       The trim search has no retry, fails a sample whose log shows a
       transient operating point or a stop, and ramps with a 5 ns step
       limit. The recovery, start-up, wake and supply-current benches carry
       a pulse source with a 5 ns top that bounds the step to 5 ns across the
       discriminator and pd edges they schedule.
     - Every bench log at every corner and trim sample, searched for
       'Transient op started' after the sign-off run. Every binding row has a
       slow_cold figure.
   * - DR16
     - ENC was 226 e- at typical and 251.5 e- at slow on the schematic,
       with the vref line and the top mirror outside the budget.
     - serious
     - vref is filtered inside the pixel (about 10 MOhm and 1 pF), which
       removes the line's 55 e-. The other levers tried are recorded with
       their figures in the noise reference and the failure notes. The
       200 e- aimed at on the schematic is not reached (246.7 e- at slow).
     - ``enc`` row at every corner on the extracted core, ``csa_enc`` on the
       extracted core alone, the ``noise_terms`` block bench's term-by-term
       breakdown on the schematic.
   * - DR17
     - The preamplifier tail lost saturation at slow_cold.
     - serious
     - Partly fixed. The top mirror is 1.5/2.5 um with 4 um cascodes and the
       tail diode 0.95 um, which raised the top mirror at slow_cold from
       -137 to -36 mV. At 1.08 V the input tail and the Krummenacher feedback
       device share the span between vref and vfbk, and no vref gives both
       50 mV at slow or slow_cold, so the margin stays under 50 mV at every
       corner (least -80 mV, xkrum_fbk at fast). It stands in the pending
       list with the attempts in the headroom failure note.
     - ``csa_headroom``, ``bias_headroom`` and ``disc_headroom`` block
       benches print the saturation margin (the model's vds - vdss) of every
       signal-path device at each corner. A diode-connected device is held
       to zero, because its drain follows its own gate.
   * - DR18
     - The wake figure compared the baseline with its own late value, which
       the photons themselves move.
     - serious
     - The wake and start-up decks first run the same stimulus with pd held
       low from the operating point, and each photon's baseline is held to
       that reference run within 100 e-. Against the reference the wake
       was 23 us at slow, because the OTA's wake transient pushed the
       compensation diode up and the filter kept part of it. The filter is
       now opened on wake and closed again about 8 us later by a ramp on the
       replica current.
     - ``wake`` and ``startup`` rows at every corner. ``tests/test_post.py``
       and ``tests/test_events.py`` check the per-photon reference. The
       ``wake_probe`` block bench prints the filter node's error after wake.
   * - DR19
     - The power-down current rises by 1 nA for each nA less of sensor
       leakage, and was taken 150 us after pd.
     - serious
     - Measured after 1 ms of power-down at 0 and 5 nA, the worse held. The
       bias block's switches and trickle copies were reworked so that no off
       leakage is copied into a mirror.
     - ``pd_current`` row, ``current.idd_pd_0_na`` and ``idd_pd_5_na``.
   * - DR20
     - The damping capacitor's precharge device, an NMOS passing vfbk,
       left the capacitor near 0.5 V at 1.08 V.
     - minor
     - A transmission gate.
     - ``startup`` row, whose run powers down again for 2 us 30 us after the
       first wake.
   * - DR21
     - Each photon nudges the compensation filter, so the baseline moves with
       the photon rate.
     - serious (rate)
     - Carried by the model. Each photon's disturbance of the filter is
       scaled to a transistor train of 30 photons of 20 ke- at 1 MHz in the
       same command, and the baselines after the last photon are printed
       beside the model's.
     - ``model`` bench at every corner: ``train`` row (1000 photons of
       20 ke- at 1 MHz), ``train_baseline_transistor_mv`` and
       ``train_baseline_model_mv``.
   * - DR22
     - The compensation filter's time constant was 27 us at fast against the
       40 us planned.
     - minor
     - Not restored. The time constant is 53, 110, 101 and 23 us at
       typical, slow, slow_cold and fast (``csa_headroom`` block bench,
       schematic, revision f015228), a fifth shorter since the compensation
       device, whose gate is part of the filter capacitance, was made
       smaller for noise (DR23). At fast the vbr diode sits at 34 mV and the replica sinks
       draw 2.1 times its current. The return row holds at fast, and the
       model's train of 1000 photons of 20 ke- at 1 MHz counts every photon
       once at fast, with the disturbance scaled to a transistor train at
       fast. The baseline after the 30-photon transistor train sits 6.2 mV
       above at fast against 4.3 mV at typical (model bench, revision
       f015228), so the shorter filter costs little. The 40 us of DR8 is therefore not held at fast.
     - ``return`` row and the ``model`` bench's ``train`` row at fast.

The channel with its core drawn and extracted was reviewed again from a
clean-clone run, from its netlists and benches, and from runs at further
corners. Cases DR23 to DR32 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - ENC of the extracted core was 253.8 e- at ff, 1.08 V, 85 C with
       worst-case MIM, against 250. The sign-off fast corner paired ff with
       best-case MIM, which flatters ENC, and no crossing ran a noise bench.
     - serious
     - The drawn core's limits gain the corner fast_mim_worst. The input pair
       is 0.25 um long in place of 0.5 um, and the compensation device and its
       diode are 0.2 by 12 um in place of 0.5 by 30 um, which cuts their
       induced gate noise. ENC is 234.4 e- at fast_mim_worst (extracted,
       ``csa_noise``). Cf stays at 25 fF drawn, because a smaller one bent the
       30 ke- peak at fast to 2.1 %. The 225 e- aimed at is not reached and
       stands in the pending list with its attempts.
     - ``csa_enc`` row at five corners, ``enc`` row at four, the ``noise``
       bench at every crossing (``make crossings``).
   * - DR24
     - The recovery bench took its 1 % band from its own excursion, so a dead
       channel passed, and the Krummenacher fault was caught by solver jitter.
     - serious (check)
     - The deck measures the gain of a 2.5 ke- photon 20 us ahead of the
       30 ke- photon and prints no return figure when that gain is below
       1 mV/ke- or the excursion is outside 0.7 to 1.6 times its prediction.
       PWL cases of the same measurement show it failing a dead channel and
       a factor of 2 either way.
     - ``return`` row at every corner, the Krummenacher-tail fault,
       ``tests/test_return.py``.
   * - DR25
     - The counting benches placed the window with the typical gain (8 uV/e-)
       and the nominal 8 fF at every corner and judged only the total count.
       At slow_cold the low threshold sat near 8.9 ke-, so photons of 8.2 and
       8.5 ke- were not counted, and two opposite errors would have passed.
     - serious (check)
     - The count benches measure the test capacitor with a second instance of
       its cell, then scan both thresholds with 5 and 15 ke- test pulses,
       bisecting each to about 20 e-, and place the window from each
       discriminator's gain and zero-charge threshold. Every photon's counted
       edges are compared with its expected 0 or 1, with strays charged to
       the next photon. count_long gains photons 1.5 ke- either side of both
       thresholds and a 100 ke- photon followed by one inside the window. A
       copy of count_long with the old placement at slow_cold gave 4 errors.
     - ``count`` row at every corner, ``count_typical`` row,
       ``tests/test_post.py`` and ``tests/test_events.py``.
   * - DR26
     - The wake figure depended on the length of the power-down, and the row
       tested one length.
     - serious
     - The nodes that move in power-down and their time constants are found by
       a block bench and tabled in the datasheet. The enabled tail copy's
       stack crept for about a second in power-down and drew picoamps from
       vbp, which the tail copies 40 times. Its upper node is now lifted to
       vdda in power-down, and after 1 ms every node is within 7 uV of its
       steady level at slow_cold (schematic). On the revision reviewed here
       the wake after 1 ms and from the steady state no longer differed at
       slow_cold; the remaining 0.1 to 0.15 mV of hold at typical and fast goes
       with the abrupt edge of pd in the solver.
     - ``wake`` row, the worse of 1 ms and the steady power-down state at
       every corner; ``pd_nodes`` block bench; ``make wake-long``.
   * - DR27
     - On wake the output falls by about 200 mV and rings before it settles,
       and with the shutter open single-threshold mode counted one photon too
       many and window mode counted the undershoot in place of the photon.
     - moderate
     - Wake schedule: the shutter is opened no sooner than 4 us after pd
       falls. The output is within 1 ke- of its baseline 2.1 to 3.7 us after
       pd falls (schematic, ``wake_probe``). The wake bench follows the
       schedule and judges every counted edge from pd falling in window and
       single-threshold mode.
     - ``wake`` row in both modes, ``startup`` row.
   * - DR28
     - At fast the settle window closed about 2 us after wake, because its
       sink followed the vbr diode, and the filter closed inside the dip it
       was opened to skip.
     - moderate
     - The settle ramp is a 0.15 by 80 um copy of the folding sinks' bias
       into 110 fF, so it follows the OTA's own wake. The filter stays open
       4.3, 5.8, 5.7 and 3.3 us at typical, slow, slow_cold and fast
       (schematic, ``wake_probe``), against 2.2, 3.0, 3.4 and 0.67 us before.
     - ``wake_probe`` block bench at every corner, ``wake`` row.
   * - DR29
     - The input tail was a 40:1 copy of a 0.95 by 2 um diode, about 2 % of
       tail current per sigma, so each folded branch spread by about 10 % per
       sigma, and the loop had never run over mismatch.
     - moderate
     - The tail diode is sixteen 0.95 by 2 um units, four in series by four
       in parallel, and its copy eight sink units, so the W/L, the unit
       length and the ratio are kept. The tail spreads by 0.75 % per sigma at
       fast (schematic). Over 30 mismatch samples at fast the least enabled
       phase margin is 48.8 deg and the least power-down margin 80.7 deg
       (schematic, revision 0543ad6).
     - ``loop_mismatch`` block bench (``stability_mismatch``, 30 samples at
       fast, off CI), ``stability`` row at every corner.
   * - DR30
     - Each pixel's damping capacitor sits off vfbk at the end of a power-down
       and takes its charge from vfbk on wake. A column of 1024 pixels moves
       vfbk and every baseline of the column.
     - moderate
     - Each pixel draws 33 to 81 fC from vfbk on wake (extracted core). A
       column fixture copies the pixel's vfbk current 1023 times onto the
       line. With a 10 kOhm source the baseline came back up to 2500 e- low
       and no wake was ready within 41 us. The datasheet limits the source
       impedance of vfbk to 1 kOhm, and the sign-off wake bench carries the
       column at that impedance. A precharge through a high-value device
       would need about 0.6 GOhm a pixel and was not taken.
     - ``wake`` row with the column on a 1 kOhm source, ``make wake-column``.
   * - DR31
     - The trim step in electrons follows temperature, so codes found at 27 C
       leave a larger dispersion at 85 C.
     - moderate
     - With codes of 30 samples found at 27 C, the dispersion after trim at
       typical process is 54 and 57 e- at 0 C and 116 and 117 e- at 85 C
       (low, high), against 45 and 40 e- at 27 C (extracted core). The
       datasheet requires the trim at the operating temperature.
     - ``make trim-temperature`` (off CI).
   * - DR32
     - The bias and trim DAC schematics carried no estimated wire loads,
       though pdb, pdd, ibd_l, ibd_h, vbr and vtg cross the pixel, and the
       discriminator outputs were loaded by their logic input only in the
       logic benches, so the trim search read unloaded outputs.
     - minor
     - Every net of the bias block and the trim DACs that leaves its device
       group carries an estimated wire load (5 to 20 fF at about 0.15 fF/um),
       and the pixel fixture loads disc_l and disc_h with the logic's input
       cell in every bench that holds the discriminators, the trim search
       and the model's decks included. The loads moved a numerical stop into
       the wake run at slow_cold, whose cause was the step bound with no
       flat top; every bound now has a 5 ns top.
     - every row; ``tests/test_loads.py`` finds one input cell on each
       discriminator output of every deck.

Later runs beyond the sign-off corners and the datasheet's stated conditions
found more cases.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 24 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Loop at ss, 1.32 V, 0 C
     - Power-down phase margin 39.4 deg: the damping device's body effect
       raised its resistance with the supply.
     - minor
     - Its bulk on damp, in a well of its own: 53.7 deg.
     - crossing row ``loop_slow_cold_high``.
   * - Conditions of use
     - Shared bias masters, photons faster than test pulses and power-on with
       pd low were not covered by any stated condition.
     - minor
     - The datasheet states them.
     - Datasheet sections Ports, Threshold calibration and Power-on; no
       new bench.
