# Wake at slow against the enabled reference (open)

Held to a run of the same photons with pd held low, the wake row reads 9, 23, 11 and 17 us at typical, slow, slow_cold and fast on the extracted core (wake bench, sign-off run). Every photon from 5 us after wake on is counted once, but at slow the baseline comes back about 2.4 mV (370 e-) above the reference 5 us after wake, falls to 0.66 mV at 21 us and still sits 0.46 mV (70 e-) above it 39 us after wake. The slow part relaxes with the compensation filter's time constant (133 us at slow), so the state that the loop holds in power-down differs from the enabled one, and the 100 e- criterion is met only 23 us after pd falls.

| Attempt (wake bench, slow, extracted core) | Wake |
|---|---|
| Design as signed off | 23 us |
| Power-down tail and sink trickle as before the folding-node margin change | 21 us |
| Without the reference filter on vref | 21 us |
| Damping resistor held on (gate on vssa) behind a minimum switch, so that its channel charge does not move on wake | 23 us |

None of the three brings slow under 20 us. The first two take 2 us off and the third nothing, so the trickle ratios and the reference filter add a little and the damping device's channel charge nothing. The remaining candidates, not tried yet, are the power-down offset of the trickle-biased OTA, which sets the input and so the currents of the Krummenacher and compensation devices through their output conductance, and the filter's long time constant at slow. The row stands in the pending list.
