# Area of the compensation device

The compensation device (W=0.5 um, L=30 um) gave 114 e- at fast_mim_worst, most of it induced gate noise above its transition frequency near 0.4 MHz. Its diode and it were made smaller at the same W/L, which keeps the Krummenacher drain's headroom and raises the transition frequency above the signal band. The Krummenacher pair kept its size, unlike the narrowing recorded in the note on compensation and Krummenacher device size.

| xcomp and xdiode | Compensation term | ENC at fast_mim_worst | ENC at typical |
|---|---|---|---|
| 0.5/30 um | 113.4 e- | 246.2 e- | 212.9 e- |
| 0.3/18 um | 98.3 e- | 239.9 e- | 207.4 e- |
| 0.2/12 um | 90.2 e- | 236.9 e- | 204.3 e- |

The runs are the `noise_terms` block bench on the schematic with Cf at 3.75 um. The 0.2/12 um pair is kept. The filter capacitance loses most of the gate of xcomp, about 80 fF of its 500 fF.
