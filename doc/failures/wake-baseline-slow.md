# Wake at slow against the enabled reference

Held to a run of the same photons with pd held low, the wake row read 9, 23, 11 and 17 us at typical, slow, slow_cold and fast on the extracted core (wake bench, sign-off run). Every photon from 5 us after wake on was counted once, but at slow the baseline came back about 2.4 mV (370 e-) above the reference 5 us after wake, 0.66 mV (101 e-) at 21 us and still 0.46 mV (71 e-) at 39 us, relaxing with the compensation filter's time constant (133 us at slow).

## Cause

The loop holds the filter through power-down. At the end of 1 ms of power-down at slow, hold and diode are within 0.02 mV of their enabled values, out and ksrc within 0.25 mV, and the Krummenacher currents within 3 pA, on the schematic and on the extracted core (`wake_probe` block bench and the same deck on the extracted core). The input sits 3.0 mV (schematic) and 2.3 mV (extracted) above its enabled level, but through the output conductance this moves the compensation and Krummenacher currents by only a few pA. The power-down offset of the trickle-biased OTA is therefore not the cause.

The error is made on wake. The OTA's bias lines take 2 to 3 us to reach their enabled levels, and while the top mirror lags the folding sinks, out falls by 155 mV (schematic) and 185 mV (extracted) for about 1.5 us. krum_out is then nearly cut off and diode rises by up to 90 mV, which the filter integrates through xseries like the response to a large photon. On the drawn core, rgate lags diode (its wiring couples 11 fF to hold, and vbr is kicked by 9 mV from the wiring of vbns and pdb), so xseries conducts more. Hold kept 0.16 mV (schematic) and 0.37 mV (extracted) of the excursion, which held out about 0.5 mV high until it relaxed with tau_c. A faster filter would relax sooner but take a larger part of the excursion, so the time constant alone could not close the row.

## Fix

The filter is opened on wake and closed again once the OTA has settled. Two equal minimum PMOS switches stand between diode and xseries: xasleep (gate pdb) conducts in power-down, so the loop keeps compensating the leakage there, and xsettle conducts once its gate (settle) has fallen. settle is held at vdda in power-down and ramped down after wake by a sink of twice the replica current into about 10 fF and its wiring, which closes the filter about 8 us after wake at slow on the drawn core. The switches sit on the diode side because a switch on the hold side left the node between switch and series device defined only through nA paths, and gmin stepping then failed. Hold is 0.02 mV and 0.08 mV from its enabled value 5 and 20 us after wake, against 0.16 and 0.15 mV before (`wake_probe` block bench, slow, schematic).

| Row (extracted core) | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| Wake, wake bench (us) | 11 | 7 | 13 | 5 |
| Power-down current, current bench (nA) | | | | 187.8 |

The filter misses the photons that arrive while it is open, and each photon moves the reference's baseline by about 10 e-. The baseline therefore dips below the reference after wake (170 e- at typical 7 us after wake, 144 e- at slow_cold after 9 us), and the wake at typical and slow_cold is 2 us longer than before. The sink draws its current in power-down as well, which raises the power-down current at fast from 172.9 to 187.8 nA. Three switches to cut it were tried and removed. A minimum switch (gate pdb) under the sink left the node between switch and sink defined only by leakage in power-down, and the loop bench's power-down operating point at slow_cold then failed gmin and source stepping and fell back to a transient operating point. A switch above the sink (0.15/0.5 um, gate pdb) gave 176.9 nA at fast and the same wake figures, but the same loop run fell back again. Switching the sink at its gate instead (a minimum pass device from vbr and a pull-down to vssa in power-down) converged everywhere and gave 179.4 nA at fast, but on wake the sink's gate, about 130 fF, was charged from vbr, which moved the replica current and with it the filter. That wake became 17, 19, 27 and 19 us at typical, slow, slow_cold and fast, and the start-up 161, 301, 316 and 86 us (sign-off run, extracted core). The sink is therefore left on in power-down, and with the headroom sizes of the preamplifier the wake is 11, 7, 13 and 9 us and the power-down current at fast 188.3 nA (wake and current benches, extracted core).

The switches and the series device stand at the left end of their row, so the gate lines of pdb and settle are short. First drawn at the right end, those lines ran beside rgate along the whole row (13 and 15 fF), and on wake rgate was lifted by 213 mV and hold by 6.7 mV (wake probe deck, extracted, slow). The new row order adds 2.9 fF to the extracted input node, mostly from rgate, and the extracted ENC at slow rose from 247.6 to 249.1 e- (`signoff/csa.toml`, csa_enc).

| Attempt | Figure |
|---|---|
| Design as signed off | wake 23 us at slow (wake bench, extracted) |
| Power-down tail and sink trickle as before the folding-node margin change | wake 21 us at slow (wake bench, extracted) |
| Without the reference filter on vref | wake 21 us at slow (wake bench, extracted) |
| Damping resistor held on (gate on vssa) behind a minimum switch | wake 23 us at slow (wake bench, extracted) |
| 18 fF from pdb to rgate, so that xseries is cut off on wake | rgate lifted by 656 mV and the replica current lost, hold 0.19 mV high 20 us after wake against 0.15 mV before (wake probe, slow, schematic), not drawn |
| Filter opened on wake, closed by one replica current into settle | open for about 12 us at slow and 20 us at slow_cold, wake 17, 11, 25 and 7 us at typical, slow, slow_cold and fast (wake bench, extracted) |
| As above with twice the replica current into settle (kept) | wake 11, 7, 13 and 5 us at typical, slow, slow_cold and fast (wake bench, extracted) |
