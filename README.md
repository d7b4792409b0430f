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

Every figure below is from the schematic (no block is drawn yet), made by `signoff run signoff/laupix.toml` in a run of `.ci/run` on a clean clone of this revision, with the whole channel in ngspice and the logic co-simulated in Verilator. Each row gives its worst corner over typical, slow, slow_cold and fast, or the corner that the specification names.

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

## Use

Set up once (a Python virtual environment with numpy, scipy and pytest, and the logic's co-simulation library):

```
make venv all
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
| bench/ | ngspice decks of the rows, block benches (blocks.toml) and their fixtures |
| rtl/, tb/ | pixel logic, its Verilator and Icarus benches, the d_cosim wrapper |
| laupix/ | measurements: shifted-count decoding, wake timing, trim search |
| tests/ | pytest, planted faults |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design review, notes on design failures |
