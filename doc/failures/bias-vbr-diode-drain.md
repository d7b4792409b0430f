# vbr diode below 4 kT/q

The vbr diode (xdiode_r, 1/8 um at about 1.5 nA) is diode-connected in weak inversion, so its drain voltage equals its gate voltage. The replica sinks that copy it (xrsink, xrcancel) sit at drain voltages of 0.1 to 0.6 V. In weak inversion a device is saturated once its drain voltage exceeds about 4 kT/q (0.10 V at 27 C, 0.12 V at 85 C), and PSP's vdss comes out at that value here, so the headroom benches hold the diode to vds - vdss of at least 0, without the 50 mV allowance of a swinging drain.

At 85 C the device's threshold is low enough that vbr sits below 4 kT/q, and the diode then carries less than its copies. Figures from the bias_headroom block bench (schematic):

| Corner | vbr (V) | vds - vdss (V) | xrsink current over xdiode_r current |
|---|---|---|---|
| typical | 0.104 | -0.003 | 1.18 |
| slow | 0.069 | -0.057 | 1.22 |
| slow_cold | 0.158 | 0.061 | 0.97 |
| fast | 0.034 | -0.094 | 2.05 |

At the fast corner the replica sink carries twice the diode's current (6.2 nA against 3.0 nA), which shortens the compensation filter's time constant there (29 us at fast against 66 us at typical). The failure is real and not an artefact of the model's vdss.

The fix is to raise vbr above 4 kT/q at 85 C by lowering the current density of the diode and both replica sinks together, for example a tenth of the present W/L, which lifts vbr by about n kT/q ln 10, near 90 mV. That changes the replica current and with it the filter's time constant, so it is left to the compensation filter's design and is not made here.
