# Small-signal structure of the model

The model's gain comes from a fit of the channel's closed-loop transimpedance (AC run, 100 Hz to 100 MHz). An inverse Fourier transform of the AC data itself gives 7.402 mV/ke- at typical, against 7.393 mV/ke- from a 10 ke- transient, so the AC run holds the gain. The first forms fitted missed it (typical, extracted core, gain of the fitted model for a 1 ke- photon):

| Admittance fitted | Band | Gain (mV/ke-) |
|---|---|---|
| (G + sC)(1 + s tau_r) + G2/(1 + s tau_c) | 100 Hz to 30 MHz | 61.6 for 10 ke-, about 6.2 |
| [sC + G/(1 + s tau_k)](1 + s tau_r) + G2/(1 + s tau_c) | 100 Hz to 30 MHz | 7.17 |
| sC(1 + s tau_r) + G/(1 + s tau_k) + G2/(1 + s tau_c) | 100 Hz to 30 MHz | 7.28 |
| sC(1 + s tau_r (1 + s tau_2)) + G/(1 + s tau_k) + G2/(1 + s tau_c) | 100 Hz to 30 MHz | 7.36 |
| the same, filter fitted first below 30 kHz, weighted by the root of the pulse's share | 1 kHz to 30 MHz | 7.46 |

The Krummenacher pair lags its static current by about 40 ns (tau_k), because the long devices' own charge must move, and the OTA has a second pole near tau_2, so neither a single rise nor a single fall describes the pulse. Narrower bands fitted well inside them and missed the gain by up to 33 % outside. The last form is the model's, and it gives the gain within 1.3 % of the inverse transform at all four corners.
