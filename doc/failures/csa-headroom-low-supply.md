# Saturation margins at 1.08 V

The headroom benches print vds - vdss from each device's own PSP operating point: csa_headroom for the preamplifier, bias_headroom for the bias block and disc_headroom for a discriminator 2 mV either side of its threshold. Every signal-path device is held to 50 mV, and a diode-connected device to 0, because its drain follows its own gate. The figures below are from csa_headroom on the schematic (volts).

| Device | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| xtail | 0.133 | -0.008 | -0.029 | 0.316 |
| xtop1, xtop2 | 0.034 | 0.025 | -0.036 | 0.104 |
| xcasp1 | 0.140 | -0.027 | 0.056 | 0.206 |
| xcasp2 | 0.185 | 0.180 | 0.344 | -0.025 |
| xsink1, xsink2 | 0.042 | -0.014 | 0.053 | -0.005 |
| xcasn2 | 0.190 | 0.009 | -0.034 | 0.417 |
| xkrum_out | 0.132 | -0.041 | 0.014 | 0.243 |
| xkrum_fbk | 0.001 | -0.015 | 0.059 | -0.080 |
| xrsink | 0.257 | 0.098 | 0.025 | 0.512 |
| xcasn1 at the 30 ke- floor | -0.004 | -0.003 | 0.045 | -0.076 |

With the first-cut sizes the top mirror was at -0.048, -0.064, -0.137 and 0.028 V, xcasp2 at 0.073 V at fast and xcasn2 at -0.061 and -0.108 V at slow and slow_cold.

## Changes that held

The top mirror went from 1/2.5 to 1.5/2.5 um and the pmos cascodes from 2 to 4 um wide, which lowers the mirror's saturation voltage and its gate voltage and lifts the mirror node for xcasn2. The tail diode went from 1 to 0.95 um, so the pair takes about 5 % more and each folded branch carries less (1.0 uA at typical and 0.54 uA at fast), which also lowers the top mirror's saturation voltage and pays for its higher gm/Id in noise.

## Attempts

| Attempt | Result | Kept |
|---|---|---|
| cascode base as a sink unit at half the sinks' density and the cascode diode at the cascode's length, with a 0.9 um tail diode (each branch near 0.5 uA) and a 0.75 um pmos cascode diode | folding nodes 0.09 V higher and the sinks 0.04 V or more into saturation at every corner, but xcasn1 0.1 V into triode at the 30 ke- floor: nonlinearity 2.78 % at typical and 2.46 % at slow against 0.19 and 0.23 %, and phase margin 42.3 deg at slow and 42.4 deg at typical (extracted core, linearity and loop benches) | no |
| the same, sink base widened in steps | every 10 mV of sink margin at fast costs about 1 e- there: sinks at -0.005, 0.040 and 0.066 V give 240.6, 244.6 and 245.9 e- at fast (noise_terms) | no |
| sink diode and both tail copy units 1/40 um instead of 0.4/16 um, the same W/L at the sinks' finger density | the sink ratio, which the narrow-width shift moves from 9.4 at fast to 11.8 at slow_cold, held between 9.85 and 10.15, and the least margin of the top mirror and its cascodes rose to 0.071, -0.046, 0.040 and 0.006 V. But the wake after 1 ms of power-down took 33 us at slow, against 23 us with the 0.4/16 um diode and the circuit otherwise the same (extracted core, wake bench; 11, 13 and 19 us at typical, slow_cold and fast). The long diode probably sets the sinks' power-down trickle, which runs in weak inversion, at another threshold than the 16 um sinks | no |
| sinks in 0.4 um fingers (ng 10) to match the diode | ratio held, but the sink row grew the core to 367 um wide | no |
| top mirror 1/1.25 um, same W/L in a quarter of the area | ENC 251.5 e- at slow and 253.3 at fast (noise_terms) | no |
| pmos cascode diode 0.75 um wide with the 1/40 um sink diode, vcp about 45 mV higher | the least of xtop1, xcasp1 and xcasp2 goes to 0.026, 0.003, -0.002 and 0.036 V at typical, slow, slow_cold and fast, against 0.071, -0.046, 0.040 and 0.006 V with the 0.5 um diode | no |

## Open

The tail and xkrum_fbk share the span between vref and vfbk: the tail needs vref low and xkrum_fbk needs it high. With vref set in a scratch copy of the periphery (schematic, the same operating point as csa_headroom, run with the 1/40 um sink diode, which moves these two margins by less than 1 mV), the margins in volts are:

| vref (V) | Typical, tail / xkrum_fbk | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| 0.45 | 0.231 / -0.089 | 0.090 / -0.104 | 0.068 / -0.038 | 0.415 / -0.156 |
| 0.50 | 0.182 / -0.047 | 0.041 / -0.062 | 0.019 / 0.010 | 0.366 / -0.120 |
| 0.55 | 0.133 / 0.001 | -0.008 / -0.015 | -0.029 / 0.059 | 0.316 / -0.080 |
| 0.60 | 0.083 / 0.051 | -0.054 / 0.034 | -0.071 / 0.109 | 0.267 / -0.035 |
| 0.65 | 0.034 / 0.100 | -0.094 / 0.083 | -0.102 / 0.157 | 0.217 / 0.013 |
| 0.70 | -0.015 / 0.150 | -0.124 / 0.130 | -0.118 / 0.193 | 0.168 / 0.063 |

Both reach 50 mV for vref between 0.60 and 0.63 V at typical and from 0.69 V at fast. At slow the tail needs vref below 0.49 V and xkrum_fbk above 0.62 V, at slow_cold below 0.47 V and above 0.54 V, so at 1.08 V no vref serves both. A vref that tracks the corner closes typical and fast only. Below a vref of 0.50 V at fast xkrum_fbk leaves saturation far enough that the output baseline falls 50 to 90 mV under vfbk.

Above the output the top mirror and xcasp1 share vdda - out, which is 0.37 V at 1.08 V, and on the mirror side the top mirror's gate voltage is split between xtop2 and xcasp2. At slow the margins of xtop1 and xcasp1 add to about 0.0 V, and at fast those of xtop2 and xcasp2 to 0.08 V, so vcp alone cannot bring both to 50 mV. A lower saturation voltage of the top mirror needs a lower branch current, which costs phase margin, or a higher gm/Id, which costs noise (the top mirror's thermal noise dominates its ENC term).

Below the output the folding sinks and xcasn1 share the 30 ke- floor, 0.42 to 0.50 V. The sinks run at a saturation voltage of 0.29 to 0.37 V for their noise, so the floor leaves xcasn1 in triode whenever the sinks keep 50 mV, as the first attempt showed.

xkrum_out depends on the compensation diode's gate voltage, and xrsink on the vbr line (see the vbr diode note).
