# Filter time constant at the fast corner

tau_c is the filter capacitance over the output conductance of xseries, which runs in weak inversion at a twentieth of the replica current. The ratio holds at every corner to within 20 %, so tau_c follows the thermal voltage over the replica current, and the replica current sets its spread (66, 133, 122 and 29 us at typical, slow, slow_cold and fast, `csa_headroom` block bench, schematic). Two errors widen that spread at the fast corner. The trickle copy xtr_r takes the full supply across its drain and runs at 0.46 of the trickle at fast against 0.31 at slow, because of drain-induced leakage at 85 C. The vbr diode (1/8 um) sits at only 33 mV at fast, below four thermal voltages, so the replica sinks at a higher drain voltage draw twice its current (6.2 nA against 3.0 nA).

To raise tau_c at the fast corner, the replica sinks (xrsink, xrcancel) were first halved and xseries shortened to L=7.5 um, which gives 33 us at fast and 94 us at typical. The weaker replica branch left the filter nodes defined by under 1 nA, and the operating point at typical then needed source stepping after gmin stepping failed, with the discriminators removed as well.

The copy and the diode were then treated separately. The changes below are on the schematic, with the filter opened on wake already in place, and tau_c is the `csa_headroom` figure.

| Change | Typical | Slow | Slow_cold | Fast | Why it was not kept |
|---|---|---|---|---|---|
| As designed | 66 | 133 | 122 | 29 | |
| xtr_r as two 0.8/8 um units in series | 55 | 97 | 84 | 29 | the vbr diode error remains at fast |
| and the vbr diode and replica sinks at 0.5/12 um | 58 | 105 | 85 | 39 | gmin stepping fails at typical and fast |
| and the vbr diode and replica sinks at 0.15/12 um | 62 | 111 | 83 | 41 | gmin stepping fails at typical, fast and slow_cold |
| and the vbr diode and replica sinks at 0.3/24 um | 61 | 109 | 84 | 47 | the drawn core grows from 109 to 149 um wide, gmin stepping fails at slow_cold |

The two-unit copy holds its ratio to within 2 % over the corners (2.56, 2.20, 2.08 and 2.97 nA against a trickle of 5.65, 4.90, 4.62 and 6.49 nA). The diode needs about a tenth of its present width over length before vbr clears four thermal voltages at fast, and every such diode tried made the operating point depend on source stepping. None of the changes was kept, so tau_c is still 29 us at the fast corner.
