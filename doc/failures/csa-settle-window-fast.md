# Settle window closing inside the wake dip at fast

The compensation filter is opened on wake and closed again by xsettle as settle ramps down. settle's sink was twice the replica current, copied from vbr, which spreads by a factor of four over the corners (3 nA at slow, 12.4 nA at fast), because the vbr diode sits at 33 mV at fast. The `wake_probe` block bench reads the window as the time from pd falling until xsettle reaches a tenth of its enabled conductance. xsettle works below threshold at every corner, so no gate-voltage threshold marks it. The window was 2.2, 3.0, 3.4 and 0.67 us at typical, slow, slow_cold and fast (schematic, from the steady power-down state), so at fast the filter closed while the OTA's bias lines were still settling and the output was still in its dip.

## Fix

The sink is now a copy of the folding sinks' own bias, a single 0.15/80 um NMOS on vbns, which carries a fixed fraction of the periphery's master current at every corner. On wake it starts only as vbns comes up, which the tail and the cascodes follow, so the window begins with the OTA's bias. In power-down it carries a fraction of a nA against about 12 nA before, and the power-down current at fast fell from 189 to 174.9 nA (current bench, extracted core). The ramp capacitor was first 180 fF and then 110 fF, which gave the shorter wake.

| Design | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| Window, twice the replica current into 10 fF (us) | 2.2 | 3.0 | 3.4 | 0.67 |
| Window, vbns copy into 180 fF (us) | 5.8 | 7.8 | 7.8 | 4.3 |
| Window, vbns copy into 110 fF (us) | 4.3 | 5.8 | 5.7 | 3.3 |
| Wake from the steady power-down state, 180 fF (us) | 7 | 11 | 7 | 9 |
| Wake from the steady power-down state, 110 fF (us) | 5 | 9 | 7 | 9 |
| Wake after 1 ms, 110 fF (us) | 5 | 9 | 7 | 7 |

The windows are from the steady-state pass of `wake_probe` (schematic) and the wake figures from a copy of the wake bench, started from the operating point with pd high or run with 1 ms of power-down (extracted core). With the replica-current sink the wake was 11, 7, 15 and 5 us after 1 ms (sign-off run of revision f015228). The longer window helped at typical and slow_cold and cost 2 us at slow and fast. At fast, hold stands 0.2 mV below its enabled level in power-down, because the trickle OTA leaves in about 12 mV above vref (`pd_nodes`, schematic), and the filter corrects that offset only once it has closed, so a long window keeps the baseline high for longer.

With the longer sink on vbns the enabled operating point at typical needs source stepping after gmin stepping fails, where it converged by gmin stepping before (`pd_nodes`, schematic). No run falls back to the transient operating point.
