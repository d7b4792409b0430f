# Krummenacher pair and tail current against noise

With the compensation device at 0.2/12 um and Cf at 3.75 um, the Krummenacher pair and its tail were changed one at a time (`noise_terms` block bench, schematic).

| Change | ENC at fast_mim_worst | ENC at typical | Gain at fast_mim_worst |
|---|---|---|---|
| none | 236.9 e- | 204.3 e- | 8.61 mV/ke- |
| pair at 0.3/12 um | 247.5 e- | 223.3 e- | 7.77 mV/ke- |
| tail at 1.5 times (0.75/80 um) | 242.8 e- | 212.9 e- | 8.60 mV/ke- |
| tail at 2/3 (0.5/120 um) | 236.2 e- | 201.5 e- | 8.48 mV/ke- |

The narrower pair cut its own noise from 100 to 76 e- but lost the channel charge that takes about 5 fF off the feedback, and every series term rose. A larger tail shortens the feedback time constant, which raises the parallel noise less than it lowers it elsewhere. A smaller tail gains 0.7 e- at fast_mim_worst and slows the return after 30 ke-. None of the changes is kept.
