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

Every figure below is from the schematic, made by `signoff run signoff/laupix.toml` in a run of `.ci/run` on a clean clone of this revision, with the whole channel in ngspice and the logic co-simulated in Verilator. Each row gives its worst corner over typical, slow, slow_cold and fast, or the corner that the specification names.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| ENC, 100 fF and 5 nA, from .noise | at most 250 e- | 251.5 e- (typical 226, fast 250.0) | slow | unmet, no figure at slow_cold, pending |
| Peak-amplitude nonlinearity, 1 to 30 ke- | at most 3 % | 0.92 % | typical | met |
| Return to 1 % after 30 ke-, 5 nA compensated | at most 1 us | 0.80 us | slow | met |
| Threshold dispersion after trim, low and high | at most 120 e- | 34 e- and 37 e- over 29 samples | typical | sample 29 of 30 does not converge, pending |
| Threshold dispersion before trim, low and high | reported | 470 e- and 480 e- over 29 samples | typical | reported |
| Wake after 1 ms of power-down | at most 20 us | 9 us (typical and fast 5 us) | slow | no figure at slow_cold, pending |
| Analog supply current, enabled | at most 20 uA | 18.85 uA | typical | met |
| Analog supply current, power-down | at most 200 nA | 198.1 nA | fast | met |
| Counting below, inside and above the window | 0 errors | 0 | typical, slow, fast | no figure at slow_cold, pending |
| Long counting sequence, both modes | 0 errors | 0 | typical | met |
| Preamplifier loop phase margin | at least 45 deg | 50.7 deg (slow 57.5, fast 53.1) | typical | no figure at slow_cold, pending |
| Start-up from discharged nodes | at most 500 us | 251 us | slow | met |
| Logic bench, reset test | 0 failures, 0 unknowns | 0, 0 | RTL | met |
| Model gain, logic flow | | not built | | pending |

At slow_cold (ss, 1.08 V, 0 C) the operating point of the whole channel converges in some benches and not in others (noise, loop, and the counting and wake runs after their window is set from the baseline), so those rows have no figure there. The startup bench, which starts from discharged nodes without an operating point, counts correctly there after 221 us.

The typical gain is 8.5 mV/ke- for a 2 ke- photon from the sensor. The compensated 5 nA of leakage moves the baseline about 11 mV below vfbk and every threshold by about 1.15 ke- (trim bench, typical), so thresholds are trimmed at the operating leakage.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`.

## Drawn core

The preamplifier core (csa with Cf) and the test capacitor (testcap) are drawn by `layout/core.py`, a klayout.db script that places the kit's SG13_dev PCells and wires them with explicit metal. The transistors stand in rows, and a row holds one or more segments side by side, each with a well or substrate of its own. Substrate and well ties are added wherever a diffusion would otherwise lie farther from one than the latch-up rules allow. Source and drain strips reach Metal2 tracks below their row and gates reach tracks above it. Nets that leave a row run on vertical Metal3 trunks at the left edge, where every port is labelled, and the input has wider spacing than the other trunks. The MIM capacitors stand over the transistor rows, each plate reached on Metal4, with the bottom plate on the low-impedance node (out for Cf, the plate side for the test capacitor).

Matched devices are drawn as separate equal units in one orientation. The input pair is interleaved (ABBAABBA) between two dummies whose terminals are all on tail, so that LVS drops them. The folding sinks and the top mirror are drawn as ABBA, and the Krummenacher pair, the compensation mirror and the cascodes side by side.

Every device size and net is in one table at the top of the script, copied from `spice/csa.sp` and `spice/testcap.sp`, so a resize of the schematic is an edit of that table. LVS fails until the two agree. The placement table names a device once for each unit that it is split into.

`signoff/csa.toml` (kind analog) judges the drawn core: DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction of capacitance only, and two rows on the extracted netlist.

| Row | Limit | Typical | Slow | Slow_cold | Fast | Status |
|---|---|---|---|---|---|---|
| ENC of the extracted preamplifier, 100 fF and 5 nA, from .noise | at most 250 e- | 228.0 | 254.0 | 226.6 | 251.2 | unmet at slow and fast, pending |
| Test capacitor, charge per volt of the test line | 7.2 to 9.6 fF | 8.59 | 9.36 | 9.36 | 7.83 | met |

The schematic gives 251.5 e- at slow and 250.0 e- at fast in the same bench, so the extracted wiring adds about 1 %. The extracted gain is lower than the schematic's (7.47 against 8.57 mV/ke- at typical), mostly through the wiring of out and ota. The test capacitor's limits are the specification's 8 fF with the kit's 10 % cap_cmim corners, and 0.8 fF more at the top for the fringe and the top-plate tap that the extraction adds to the model's own perimeter term. The core measures 105 um by 85 um (8790 um2), and the test capacitor 24 um by 9 um (175 um2). The noise bench starts its operating point from the reference levels (in at vref, out at vfbk). Without that start, changes of a few tenths of a fF in the floor plan decided whether the operating point converged at slow_cold (DR15).

The estimated wire loads (20 fF on in, 10 fF on out) are in `spice/channel.sp` beside xcsa, and in the two benches that hold csa alone (loop, bias_pd). They stand for the wiring outside the core, the bump connection and the line to both discriminators, so they remain when the extracted core replaces the schematic, whose netlist carries the core's own wiring.

![Preamplifier core](doc/layout-csa.png)

## Use

Set up once (a Python virtual environment with numpy, scipy and pytest, and the logic's co-simulation library):

```
make venv all
```

Draw the core (build/layout/csa.gds and testcap.gds), which `make all` also does, and render its picture:

```
make layout
make layout-picture
```

Run the main job, the long counting sequence at the typical corner (window mode, then single-threshold mode at high trim codes 0 and 31, each exposure read out by shifting):

```
make count
```

Run the tests, pytest and then the sign-off of every configuration in `signoff/`:

```
make test
```

`signoff` is a tool the project needs: it is installed on the design machines and in CI, and it runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

CI (`.ci/run`) installs what it uses, builds the co-simulation library and the logic benches, runs `make test` and prints `signoff/pending`. A run on a clean clone took 1551 s (about 26 minutes) on 8 cores, most of it in the sign-off run of the channel.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (csa, bias, disc, trimdac, testcap) and channel.sp above them |
| layout/ | klayout.db script of the drawn core, and the script of its picture |
| bench/ | ngspice decks of the rows, block benches (blocks.toml) and their fixtures |
| rtl/, tb/ | pixel logic, its Verilator and Icarus benches, the d_cosim wrapper |
| laupix/ | measurements: shifted-count decoding, wake timing, trim search |
| tests/ | pytest, planted faults |
| signoff/ | sign-off configurations (laupix, csa), copies of the locked limits, pending list |
| doc/ | design review, notes on design failures, picture of the drawn core |
