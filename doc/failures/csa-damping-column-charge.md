# Damping charge of a column on vfbk

With the rest of a 1024-pixel column on a vfbk line of 10 kOhm, the baseline came back 1718 e- below the enabled reference 5 us after wake from the steady power-down state and still 424 e- below after 39 us, at typical, so no photon was counted with a settled baseline within the record (column wake bench, typical, extracted core, `signoff sim bench/crossings.toml wake_column --corner typical --at column_rsource=10k`). The wake after 1 ms gave the same figures within 0.35 mV (45 e-).

## Cause

In power-down the damping capacitor follows the output, which sits 11.9 mV below vfbk at typical at the end of a power-down. On wake each pixel draws 45.4 fC from vfbk (integrated in its vfbk pin, one pixel on the line), mostly to recharge its capacitor and the rest for its other vfbk devices. A column draws 1024 times that at once, and the line fell by about 14 mV within 20 ns and by 18 mV during the output's dip on wake. It relaxed with the line's source impedance and the column's 2.5 nF, 25 us at 10 kOhm, and the baseline followed it through the Krummenacher pair.

## Fix

Precharging through a high-value device spreads the same charge over time. On a 10 kOhm line the vfbk step stays below 0.3 mV (about 40 e-) only if each pixel's 45 fC arrives over about 1.5 ms, which needs about 0.6 GOhm in every pixel at every corner. That resistance is not made reliably in the pixel, so the design is left as it is and the datasheet bounds the line's source impedance instead. The bound is set at slow_cold, where the wake without the column is already longest:

| vfbk source impedance | Wake from the steady state, slow_cold (us) | Baseline against the reference 19 us after wake (e-) |
|---|---|---|
| 1 kOhm | 13 | -50 |
| 1.5 kOhm | 21 | -101 |
| 2 kOhm | 21 | -106 |
