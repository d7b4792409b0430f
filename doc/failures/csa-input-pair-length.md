# Input pair length

The input pair's channel and induced gate noise were its largest terms at fast_mim_worst (91 and 49 e- for xin1). A shorter pair at the same width keeps the gm of weak inversion and has less gate capacitance at the input.

| L | ENC at fast_mim_worst | ENC at typical | Gain at typical |
|---|---|---|---|
| 0.5 um | 236.9 e- | 204.3 e- | 10.06 mV/ke- |
| 0.35 um | 228.2 e- | 195.3 e- | 10.28 mV/ke- |
| 0.25 um | 223.9 e- | 190.3 e- | 10.39 mV/ke- |
| 0.2 um | 222.9 e- | 188.5 e- | 10.38 mV/ke- |

The runs are the `noise_terms` block bench on the schematic with Cf at 3.75 um and the compensation device at 0.2/12 um. With Cf at 3.75 um the pair at 0.25 um gave 2.48 % of nonlinearity at fast on the schematic against 1.80 % at 0.5 um, at the same 282 mV swing of a 30 ke- photon. With Cf back at 4.05 um and the tail diode of sixteen units, the extracted core gives 234.4 e- at fast_mim_worst with the pair at 0.25 um, 1.05 % of nonlinearity and 47.5 deg of enabled phase margin at fast (csa_noise, linearity and loop benches). At 0.35 um, before the tail diode changed, it gave 237.4 e-, 1.1 % and 46.4 deg. The pair is 0.25 um long. At 0.2 um it gains 1 e- more on the schematic, and its mismatch and short-channel effects grow, so it was not taken.
