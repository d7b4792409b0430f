# Laupix

Laupix is a photon-counting pixel channel for the spectral dosimeter die of a wearable patch. It is a hard macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 85 C) that is tiled under every bump of a silicon sensor and collects holes. A Krummenacher charge preamplifier, two trimmed discriminators and a 13-bit pseudo-random counter count the X-ray photons whose charge falls inside a programmable window. The channel powers down between exposures with its preamplifier loop kept closed on a trickle current, so that the leakage compensation holds through any length of power-down.

```
 sensor ──in──┬── csa ──out──┬── disc (low)  ──disc_l──┐
 100 fF       │  Cf 25 fF    │   OTA + current comp.   ├── pixel_logic: window, veto,
 5 nA leak    │  Krummenacher│                         │   13-bit LFSR, shutter and shift
 vtest ─ testcap (8 fF)      └── disc (high) ──disc_h──┘        din ──► dout
                                   ▲ trimdac (5 bit) x 2
 bias (mirrors of vbn, vkrum, vtrim; pd keeps the preamplifier loop alive)
```

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of revision ade8f82, whose circuits, benches and logic this revision keeps: `signoff run signoff/laupix.toml` for the channel and `signoff run signoff/csa.toml` for the drawn core. The configuration `signoff/laupix.toml` ends SIGNOFF PASS with every row met and its four planted faults caught. In the channel the preamplifier core and the test capacitor are simulated from their extracted layout (Magic, capacitance only), and the other blocks (bias, discriminators, trim DACs) from their schematics with estimated wire loads. The logic is co-simulated from its RTL in Verilator and drives the trim DACs and the test switch through its bridges and the kit's standard cells. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 85 C). Rows with mismatch samples give the sigma of 30 samples at typical. The logic bench, the reset test and the flow run once, and their figures stand in the Typical column. The tables are printed by `python3 -m laupix.datasheet --markdown` from that run.

| Row | Limit | Unit | Typical | Slow | Slow_cold | Fast | Status |
|---|---|---|---|---|---|---|---|
| ENC, 100 fF and 5 nA, from .noise | at most 250 | e- | 198.3 | 223.3 | 199.9 | 226.4 | met |
| Peak nonlinearity, 1 to 30 ke- | at most 3 | % | 0.4011 | 0.3756 | 0.3141 | 1.007 | met |
| Return to 1 % after 30 ke- | at most 1 | us | 0.6988 | 0.4597 | 0.699 | 0.7588 | met |
| Low threshold dispersion after trim | at most 120 | e- | 35.98 |  |  |  | met |
| High threshold dispersion after trim | at most 120 | e- | 35.26 |  |  |  | met |
| Wake to correct counting | at most 20 | us | 9 | 9 | 5 | 7 | met |
| Analog supply current, enabled | at most 20 | uA | 18.16 |  |  |  | met |
| Analog supply current, power-down | at most 200 | nA |  |  |  | 174.9 | met |
| ENC, stretch row | at most 180 | e- | 198.3 | 223.3 | 199.9 | 226.4 | stretch, missed |
| 1 MHz train of 20 ke-, pulses not counted once | at most 0 | pulses | 0 | 0 | 0 | 0 | stretch, met |
| Low threshold dispersion before trim | reported | e- | 653.1 |  |  |  | reported |
| High threshold dispersion before trim | reported | e- | 536.8 |  |  |  | reported |
| Counting below, inside and above the window, errors | at most 0 | counts | 0 | 0 | 0 | 0 | met |
| Long counting sequence, both modes, errors | at most 0 | counts | 0 |  |  |  | met |
| Preamplifier loop phase margin | at least 45 | deg | 53.74 | 56.45 | 55.08 | 47.26 | met |
| Start-up from discharged nodes to correct counting | at most 500 | us | 136 | 256 | 246 | 71 | met |
| Model gain against the extracted core | at most 5 | % | 0.8959 | 0.4422 | 0.8632 | 1.015 | met |
| Logic bench, failed checks | at most 0 | checks | 0 |  |  |  | met |
| Reset test, unknown outputs | at most 0 | outputs | 0 |  |  |  | met |
| Setup slack, slow and fast, 5 % derate | at least 0 | ns | 8.641 |  |  |  | met |
| Hold slack, slow and fast, 5 % derate | at least 0 | ns | 0.1282 |  |  |  | met |
| Detailed-route violations | at most 0 | violations | 0 |  |  |  | met |

The model's rows come from the Python channel model, whose parameters the `model` bench takes from block runs of the extracted core at the same corner. Its gain is compared with the transistors at 2 and 10 ke- in the same run. The flow's slacks are the worse of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. Start-up is for supplies ramped over 10 us with pd held high until 20 us after the ramp, the power-on sequence of the datasheet. Photons in the benches are current pulses into in that deliver their charge in 5 ns, and each pixel has bias masters of its own; the datasheet's Ports section says what a shared master needs.

Runs had stopped with 'timestep too small' at switching edges: the recovery run where a step at the bench's step limit spanned a regenerative edge of a discriminator, the start-up run at an edge of pd (the node that ngspice named, the periphery's bias master, only comes first in its order). The recovery, start-up, wake and supply-current benches carry a pulse source with a 5 ns top that bounds the step to 5 ns across the discriminator and pd edges they schedule. ngspice reads a pulse width of 0 as the length of the run, so the top must not be empty. The analysis and the block runs are in the failure note on numerical stops at the regenerative edges of the discriminators. The stretch row of 180 e- is missed (226.4 e- at fast). Every run log of the sign-off run was searched for ngspice's 'Transient op started', and none holds it.

ENC is worst at fast_mim_worst, where the fast transistors meet the largest MIM capacitors, and the drawn core's sign-off holds it there too, at 234.0 e-, 6.4 % inside the specification's 250 e- (extracted, `csa_noise`). The channel's own `enc` row is worst at fast with 226.4 e-, 9.4 % inside. Its terms on the schematic are listed in the preamplifier noise reference (`doc/noise.rst`), where the input pair (116 e- at typical), the Krummenacher pair (80 e-) and the compensation device (79 e-) lead. The input pair is 0.25 um long and the compensation device and its diode 0.2 by 12 um, which keeps their gate capacitance and induced gate noise small. Cf is 25 fF drawn, and its effective value (charge over the peak of a small photon, extracted core) stays above the specification's 16 fF at the best-case MIM, where it is least. vref reaches the input pair through a filter of about 10 MOhm and 1 pF inside the pixel, which removed the 55 e- of the periphery's line. The 225 e- aimed at for margin at the worst corner is not reached (234.0 e- at fast_mim_worst), and stands in the pending list with its attempts.

The wake row is held to a run of the same photons with pd held low, in the same deck, and takes the worse of 1 ms of power-down and the steady power-down state (a transient from the operating point with pd high, which stands for any length), each counted in window and in single-threshold mode by two copies of the logic on the same discriminators, with every counted edge from pd falling judged. The deck carries the rest of a 1024-pixel column on vfbk through a 1 kOhm source, the largest that the datasheet allows, because each pixel draws 33 to 81 fC from vfbk on wake. The shutter is opened 4 us after pd falls, the wake schedule of the datasheet, because the output rings for 2.1 to 3.7 us on wake. On wake the OTA's bias lines take 2 to 3 us to settle, and while they do the output dips and the compensation diode rises by up to 90 mV. The compensation filter is therefore opened on wake and closed again 3.3 to 5.8 us later, as the settle node ramps down on a copy of the folding sinks' bias, so the filter keeps the leakage state it held through power-down. The filter's time constant is 53, 110, 101 and 23 us at typical, slow, slow_cold and fast (`csa_headroom` block bench, schematic, revision f015228), short of the 40 us planned at fast. The return row and the model's train of 1000 photons of 20 ke- at 1 MHz, with the disturbance per photon scaled to a transistor train at the same corner, hold at fast all the same, so the shorter filter is kept.

The count benches place the window at each corner as the periphery would. The deck measures the test capacitor with a second instance of its cell, scans both thresholds with 5 and 15 ke- test pulses, bisecting each to about 20 e-, and sets each threshold from its discriminator's gain and zero-charge threshold. No gain is assumed. Every photon's counted edges are compared with its expected count of 0 or 1, and a stray edge is charged to the next photon, so two opposite errors cannot cancel. The long sequence holds photons 1.5 ke- either side of both thresholds and a 100 ke- photon followed by one inside the window.

The power-down current is taken 1 ms after pd rises, at 0 and at 5 nA of sensor leakage, and the worse is held. Without leakage it is 174.9 nA at fast, and with 5 nA it is 5 nA less, because the Krummenacher branches draw Ikrum less the leakage.

The saturation margin of the signal-path devices is printed by the `csa_headroom`, `bias_headroom` and `disc_headroom` block benches. It is below 50 mV at every corner: the least is 1 mV at typical and -44, -29 and -80 mV at slow, slow_cold and fast (the Krummenacher devices and the top mirror, schematic, revision f015228), and the vbr diode reaches -95 mV at fast. At 1.08 V the input tail and the Krummenacher feedback device share the span between vref and vfbk, and no vref gives both 50 mV at slow or slow_cold, so the row stands in the pending list with the attempts in the headroom failure note.

The gain for a 10 ke- photon on the extracted core is 7.73, 6.77, 6.56 and 8.39 mV/ke- at typical, slow, slow_cold and fast (model bench), against 8.76 mV/ke- on the schematic at typical. The compensated 5 nA of leakage moves every threshold by about 1.2 ke- (trim bench, mean of 30 samples at typical) and by 1.4 to 2.0 ke- over the corners (model bench), so thresholds are trimmed at the operating leakage.

The datasheet (Laupix pixel channel, `doc/datasheet.rst`) gives the ports, the configuration word with its shift, load and shutter timing, power-down and wake, the electrical characteristics from the same run, the baseline shifts and a comparison with the published Medipix2 figures.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Drawn core

The preamplifier core (csa with Cf) and the test capacitor (testcap) are drawn by `layout/core.py`, a klayout.db script that places the kit's SG13_dev PCells and wires them with explicit metal. The transistors stand in rows, and a row holds one or more segments side by side, each with a well or substrate of its own; two wells of different nets side by side are 3.2 um apart (NW.b1, and NBL.c against the buried layer that the kit derives inside a wide well). The damping device has a well of its own on damp, so that its resistance does not follow the supply. Substrate and well ties are added wherever a diffusion would otherwise lie farther from one than the latch-up rules allow. Source and drain strips reach Metal2 tracks below their row and gates reach tracks above it. Nets that leave a row run on vertical Metal3 trunks at the left edge, where every port is labelled, and the input has wider spacing than the other trunks. The MIM capacitors stand over the transistor rows, each plate reached on Metal4, with the bottom plate on the low-impedance node (out for Cf, the plate side for the test capacitor).

Matched devices are drawn as separate equal units in one orientation. The input pair is interleaved (ABBAABBA) between two dummies whose terminals are all on tail, so that LVS drops them. The folding sinks and the top mirror are drawn as ABBA, and the Krummenacher pair, the compensation mirror and the cascodes side by side.

Every device size and net is in one table at the top of the script, copied from `spice/csa.sp` and `spice/testcap.sp`, so a resize of the schematic is an edit of that table. LVS fails until the two agree. The placement table names a device once for each unit that it is split into.

`signoff/csa.toml` (kind analog) judges the drawn core: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction of capacitance only, and two rows on the extracted netlist.

| Row | Limit | Unit | Typical | Slow | Slow_cold | Fast | Fast_mim_worst | Status |
|---|---|---|---|---|---|---|---|---|
| ENC of the extracted preamplifier alone | at most 250 | e- | 198.3 | 223.3 | 199.9 | 226.4 | 234 | met |
| Test capacitor, charge per volt of the line | at least 7.2 and at most 9.6 | fF | 8.591 | 9.359 | 9.356 | 7.826 | 9.359 | met |

DRC is clean and LVS matches for both cells, and the planted fault of Cf's plates swapped is caught by LVS. The configuration ends SIGNOFF PASS at its five corners, fast_mim_worst (ff, 1.08 V, 85 C, worst-case passives) among them, where the fast transistors meet the largest MIM capacitors and ENC is worst. The test capacitor's limits are the specification's 8 fF with the kit's 10 % cap_cmim corners, and 0.8 fF more at the top for the fringe and the top-plate tap that the extraction adds to the model's own perimeter term. The core measures 107 um by 97 um, and the test capacitor 24 um by 9 um (175 um2). The 2.4 pF damping capacitor and the 1 pF reference filter stand over the transistor rows. The drawn wiring adds about 55 fF and 41 fF to the folding nodes, which run on nA in power-down, so the damping capacitor was raised from 860 fF to keep the power-down phase margin (see the design failure notes).

The estimated wire loads (20 fF on in, 10 fF on out) are in `spice/channel.sp` beside xcsa, and in the two benches that hold csa alone (loop, bias_pd). They stand for the wiring outside the core, the bump connection and the line to both discriminators, so they remain when the extracted core replaces the schematic, whose netlist carries the core's own wiring. Every net of the bias block and the trim DACs that leaves its device group carries an estimated wire load in its schematic, and every bench that holds the discriminators loads disc_l and disc_h with the logic's input cell (sg13g2_buf_1), the trim search and the model's decks included.

![Preamplifier core](doc/layout-csa.png)

## Use

Set up once (a Python virtual environment with numpy, scipy, matplotlib and pytest, and the logic's co-simulation library):

```
make venv all
```

Draw the core (build/layout/csa.gds and testcap.gds), which `make all` also does, and render its picture:

```
make layout
make layout-picture
```

Run the main job, the long counting sequence at the typical corner (the window placed from a test-pulse threshold scan, then each exposure configured by shifting a word in and pulsing load, window mode, then single-threshold mode at high trim codes 0 and 31, each exposure read out by shifting, and every photon judged by its own counted edges):

```
make count
```

Run each block's shortest bench at the crossings of supply and temperature beyond the sign-off corners, and the loop bench at slow transistors, 1.32 V and 0 C against the stability row's 45 degrees, outside CI (figures in `doc/crossings.rst`):

```
make crossings
```

Run the wake after 10 and 100 ms of power-down at slow_cold (figures in `doc/crossings.rst`), the wake with the column on another vfbk source impedance (`doc/column.rst`), and the trim over temperature, codes found at 27 C and the dispersion at 0 and 85 C with the same codes (`doc/trim-temperature.rst`), all outside CI:

```
make wake-long
make wake-column CORNER=slow_cold RSOURCE=10k
make trim-temperature
```

Run the logic through the kit's stock OpenROAD flow in build/flow (about two minutes on 4 cores). It prints the worst setup and hold slack over the slow and fast corners with a 5 % derate, and the detailed-route violations:

```
make flow
```

Run the channel model's records outside CI at one corner: linearity from 1 to 100 ke-, a threshold-scan spectrum, and the trim of a 1000-pixel array (figures in the channel model reference, `doc/model.rst`). Each takes its parameters from a run of the model bench at that corner:

```
make model-linearity CORNER=typical
make model-spectrum CORNER=typical
make model-trim CORNER=typical
```

Write the datasheet's tables and plots from the sign-off runs that `make test` leaves in build/signoff:

```
make datasheet RUN="the run that made the figures"
```

Run the tests, pytest and then the sign-off of every configuration in `signoff/`:

```
make test
```

`signoff` is a tool the project needs: it is installed on the design machines and in CI, and it runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

CI (`.ci/run`) installs what it uses, builds the co-simulation libraries and the logic benches, runs `make test` and prints `signoff/pending`. The run on a clean clone of revision ade8f82 ended with SIGNOFF PASS for both configurations and took 38.3 minutes of wall time on 8 cores, with an empty HOME and no other run on the machine: 1.3 minutes for the drawn core, 30.5 for the channel's spec check and 5.4 for its planted faults, the rest for the build. The wake bench runs four transients a corner (the reference, 1 ms of power-down and the steady power-down state), the count benches add their threshold scan, and the start-up bench, which the limits place last, runs about 10 minutes a corner after the rest. This is above the 30 minutes aimed at, and stands in the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (csa, bias, disc, trimdac, testcap) and channel.sp above them |
| layout/ | klayout.db script of the drawn core, and the script of its picture |
| bench/ | ngspice decks of the rows, block benches (blocks.toml), the crossings (crossings.toml) and their fixtures |
| rtl/, tb/ | pixel logic with its configuration latches, its Verilator and Icarus benches, the d_cosim wrapper |
| flow/ | the logic's OpenROAD flow: configuration, constraints, power grid and the script that runs it |
| laupix/ | measurements (shifted-count decoding, wake timing, trim search), the channel model and its records, the flow's report reading, the datasheet's tables and plots |
| tests/ | pytest, planted faults |
| signoff/ | sign-off configurations (laupix, csa), copies of the locked limits, pending list |
| doc/ | datasheet with its generated tables and plots, design review, channel model, preamplifier noise, crossings, notes on design failures, picture of the drawn core |
