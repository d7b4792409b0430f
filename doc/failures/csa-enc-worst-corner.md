# ENC at the worst corner of passives

The drawn core gave 253.8 e- at fast_mim_worst (ff, 1.08 V, 85 C, worst-case MIM) against 250, because ENC squared grows with the effective feedback capacitance and the sign-off fast corner pairs ff with best-case MIM. The series terms (input pair, folding sinks, top mirror, input tail) and the parallel terms (compensation device, Krummenacher pair and tail, replica sinks, leakage) were about equal there, which is what a CR-RC response near its optimum shaping time gives, so changing a time constant alone moves little. The levers below were tried one at a time on the schematic (`noise_terms` block bench, ENC in e- at fast_mim_worst and typical) and, where kept, on the extracted core (`csa_noise`).

| Change | fast_mim_worst | typical | Kept |
|---|---|---|---|
| as drawn, schematic | 252.6 | 219.1 | |
| Cf 3.75 um square (21 fF drawn), schematic | 246.2 | 212.9 | no |
| Cf 3.75 um square, extracted | 250.4 | 216.4 | no |
| and xcomp, xdiode at 0.3/18 um | 239.9 | 207.4 | no |
| and xcomp, xdiode at 0.2/12 um | 236.9 | 204.3 | yes |
| and the Krummenacher pair at 0.3/12 um | 247.5 | 223.3 | no |
| and the Krummenacher tail at 1.5 times | 242.8 | 212.9 | no |
| and the Krummenacher tail at 2/3 | 236.2 | 201.5 | no |
| and the input pair at L = 0.35 um | 228.2 | 195.3 | yes |
| and the input pair at L = 0.25 um | 223.9 | 190.3 | no |
| and the input pair at L = 0.2 um | 222.9 | 188.5 | no |
| and the replica sinks at half width | 221.4 | 188.8 | no |
| and 20 fF of MIM on the output | 220.9 | 186.9 | no |

The compensation device's induced gate noise falls with its area at a fixed W/L, because its transition frequency rises above the signal band. A narrower Krummenacher pair lost the channel charge that takes about 5 fF off the feedback, so the gain fell and every series term rose. A shorter input pair has less gate capacitance and less induced gate noise. Halving the replica sinks removes half of the shot noise of xrcancel, but it doubles tau_c at every corner, which the wake after power-down depends on, so it was left out.

A smaller Cf raises the gain and the output swing of a 30 ke- photon. With Cf at 3.75 um, the pair at 0.25 um and the smaller compensation device, the extracted core gave 229.4 e- at fast_mim_worst, but the nonlinearity at fast rose from 0.62 to 2.08 % and the enabled phase margin at fast fell to 45.6 deg (linearity and loop benches, extracted). With Cf at 3.9 um the figures were 231.7 e-, 1.70 % and 46.3 deg. The bend follows the swing (244, 255 and 268 mV at 30 ke- for 1.1, 1.7 and 2.1 %), so Cf stays at 4.05 um and the pair at 0.35 um. The adopted core gives 237.4 e- at fast_mim_worst on the extracted layout, with 1.1 % nonlinearity and 46.4 deg at fast.

The output load again lowered ENC but was left out for the power-down phase margin and wake reasons of the output-load note. xkrum_fbk sits 80 mV below saturation at fast and fast_mim_worst (`csa_headroom`), because vref and vfbk leave 0.17 V between its drain and gate, and neither level can move at 1.08 V (headroom note).
