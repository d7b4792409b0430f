# Saturation margins at 1.08 V

The headroom benches print vds - vdss from each device's own PSP operating point: csa_headroom for the preamplifier, bias_headroom for the bias block and disc_headroom for a discriminator 2 mV either side of its threshold. Every signal-path device is held to 50 mV, and a diode-connected device to 0, because its drain follows its own gate. The figures below are from csa_headroom on the schematic (volts).

| Device | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| xtail | 0.133 | -0.008 | -0.029 | 0.316 |
| xtop1, xtop2 | 0.071 | 0.087 | 0.041 | 0.082 |
| xcasp1 | 0.130 | -0.046 | 0.040 | 0.214 |
| xcasp2 | 0.137 | 0.094 | 0.248 | 0.006 |
| xsink1, xsink2 | 0.064 | 0.030 | 0.100 | -0.018 |
| xcasn2 | 0.216 | 0.054 | 0.026 | 0.402 |
| xkrum_out | 0.132 | -0.041 | 0.014 | 0.243 |
| xkrum_fbk | 0.001 | -0.015 | 0.059 | -0.080 |
| xrsink | 0.257 | 0.098 | 0.025 | 0.512 |
| xcasn1 at the 30 ke- floor | -0.022 | -0.034 | 0.019 | -0.064 |

With the first-cut sizes the top mirror was at -0.048, -0.064, -0.137 and 0.028 V, the folding sinks down to -0.028 V at slow and xcasn2 down to -0.108 V at slow_cold.

## Changes that held

The sink diode and the tail copy were 0.4 um wide against the 4 um sinks, and the narrow-width shift moved the sink ratio from 9.4 at fast to 11.8 at slow_cold, so the current left in each folded branch ran from 0.73 to 1.86 uA. The diode and both tail copy units are now 1 um wide and 40 um long at the same W/L, which holds the ratio between 9.85 and 10.15. The tail diode went from 1 to 0.95 um, so the pair takes about 5 % more and each folded branch carries about 0.75 uA. The top mirror went from 1/2.5 to 1.5/2.5 um and the pmos cascodes from 2 to 4 um wide. The lower current and the wider mirror lower the mirror's saturation voltage and its gate voltage, which lifts the mirror node for xcasn2.

## Attempts

| Attempt | Result | Kept |
|---|---|---|
| cascode base as a sink unit at half the sinks' density, cascode diode at the cascode's length | folding nodes 0.09 V higher, sinks 0.04 V or more at every corner, but xcasn1 0.1 V into triode at the 30 ke- floor: nonlinearity 2.78 % at typical and 2.46 % at slow (extracted core, linearity bench) against 0.19 and 0.23 %, and ENC at fast 1.2 e- worse (noise_terms) | no |
| tail diode at 0.9 um, each branch near 0.5 uA | phase margin 42.3 deg at slow and 42.4 at typical on the extracted core (loop bench) | no |
| sinks in 0.4 um fingers (ng 10) to match the diode | ratio held, but the sink row grew the core to 367 um wide | no |
| top mirror 1/1.25 um, same W/L in a quarter of the area | ENC 251.5 e- at slow and 253.3 at fast (noise_terms) | no |
| pmos cascode diode 0.75 um wide | xcasp1 at slow rises by 0.04 V, the top mirror at slow_cold and typical falls by as much | no |

## Open

The tail and xkrum_fbk share the span between vref and vfbk: the tail needs vref low and xkrum_fbk needs it high. With the changes above, and vref set in a scratch copy of the periphery (schematic, csa_headroom), the tail reaches 50 mV below a vref of about 0.48 V at slow and 0.46 V at slow_cold, and xkrum_fbk above 0.62 V at slow, 0.54 V at slow_cold, 0.60 V at typical and 0.69 V at fast. Their two margins add to -0.03 V at slow and 0.03 V at slow_cold whatever vref is, so at 1.08 V no vref serves both. A vref that tracks the corner (0.60 to 0.63 V at typical, 0.69 V or more at fast) closes typical and fast.

Above the output the top mirror and xcasp1 share vdda - out, which is 0.37 V at 1.08 V, and on the mirror side the top mirror's gate voltage is split between xtop2 and xcasp2. At slow the margins of xtop1 and xcasp1 add to 0.04 V, and at fast those of xtop2 and xcasp2 to 0.09 V, so vcp alone cannot bring both to 50 mV. A lower saturation voltage of the top mirror needs a lower branch current, which costs phase margin, or a higher gm/Id, which costs noise (the top mirror's thermal noise dominates its ENC term).

Below the output the folding sinks and xcasn1 share the 30 ke- floor, 0.42 to 0.50 V. The sinks run at a saturation voltage of 0.29 to 0.37 V for their noise, so the floor leaves xcasn1 in triode whenever the sinks keep 50 mV, as the first attempt showed.

xkrum_out depends on the compensation diode's gate voltage, and xrsink on the vbr line (see the vbr diode note).
