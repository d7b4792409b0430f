# ENC at the worst corner of passives

The drawn core gave 253.8 e- at fast_mim_worst (ff, 1.08 V, 85 C, worst-case MIM) against 250, because ENC squared grows with the effective feedback capacitance and the sign-off fast corner pairs ff with best-case MIM. The series terms (input pair, folding sinks, top mirror, input tail) and the parallel terms (compensation device, Krummenacher pair and tail, replica sinks, leakage) were about equal there, which is what a CR-RC response near its optimum shaping time gives, so changing a time constant alone moves little. The levers below were tried one at a time on the schematic (`noise_terms` block bench, ENC in e- at fast_mim_worst and typical) and, where kept, on the extracted core (`csa_noise`).

| Lever | Note | fast_mim_worst | Kept |
|---|---|---|---|
| Cf 3.75 um square (21 fF drawn) | feedback capacitor at the worst corner of passives | 250.4 e- extracted | no |
| xcomp and xdiode at 0.2/12 um | area of the compensation device | 236.9 e- schematic | yes |
| Krummenacher pair narrower, tail larger or smaller | Krummenacher pair and tail current against noise | 236.2 to 247.5 e- schematic | no |
| input pair at 0.35 um | input pair length | 228.2 e- schematic | no |
| input pair at 0.25 um | input pair length | 223.9 e- schematic | yes |
| input pair at 0.2 um | input pair length | 222.9 e- schematic | no |
| replica sinks at half width | width of the replica sinks | 221.4 e- schematic | no |
| 20 fF on the output | a small output load | 220.9 e- schematic | no |

The schematic figures are cumulative from the rows kept above them, with Cf at 3.75 um, and the pair rows each start from the compensation device's row.

A smaller Cf raises the gain and the output swing of a 30 ke- photon. With Cf at 3.75 um, the pair at 0.25 um and the smaller compensation device, the extracted core gave 229.4 e- at fast_mim_worst, but the nonlinearity at fast rose from 0.62 to 2.08 % and the enabled phase margin at fast fell to 45.6 deg (linearity and loop benches, extracted). With Cf at 3.9 um the figures were 231.7 e-, 1.70 % and 46.3 deg. The bend grew with the swing, so Cf stays at 4.05 um. With Cf at 4.05 um, the pair at 0.25 um, the small compensation device and the tail diode of sixteen units, the extracted core gives 234.4 e- at fast_mim_worst, with 1.05 % nonlinearity and 47.5 deg at fast.

xkrum_fbk sits 80 mV below saturation at fast and fast_mim_worst (`csa_headroom`), because vref and vfbk leave 0.17 V between its drain and gate, and neither level can move at 1.08 V (headroom note).
