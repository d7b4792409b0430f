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

Figures are from the schematic (no block is drawn yet), from `signoff run signoff/laupix.toml`, with the whole channel in ngspice and the logic co-simulated in Verilator. The worst corner is given where the row holds at every corner.

RESULTS_TABLE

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

CI (`.ci/run`) installs what it uses, builds the co-simulation library and the logic benches, runs `make test` and prints `signoff/pending`. CI_TIME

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
