# Counting window placed with the typical gain

The counting benches placed both thresholds below the settled baseline at 8 uV/e-, the typical gain, and gave every test charge through the nominal 8 fF. They judged only the total of each readout. At slow_cold the low threshold then sat near 8.9 ke-, and photons of 8.2 and 8.5 ke- that a 6 ke- threshold must count were not counted (a random sequence of 40 photons read 6 of 8, design review DR25). A lost photon and a stray count in the same exposure would also have passed, because their totals cancel.

## Cause

The level at which a discriminator fires for a charge q is offset - gain x q, and neither term is the one assumed. The gain seen at the threshold is 3 to 27 % below 8 uV/e-, the test capacitor is up to 17 % above 8 fF, and the discriminators fire only when the output has passed the threshold by a few mV, more for larger charges. The table gives what the threshold scan of the count bench measured (extracted core and test capacitor, `signoff sim signoff/laupix.toml count --corner CORNER`), and the charge at which the old levels, 48 and 128 mV below the baseline, fired.

| Corner | Test capacitor (fF) | Gain (uV/e-) | Offset against the baseline (e-) | Old low threshold (ke-) | Old high threshold (ke-) |
|---|---|---|---|---|---|
| typical | 8.59 | 6.97 | +410 | 7.3 | 18.8 |
| slow | 9.36 | 6.22 | +349 | 8.1 | 20.9 |
| slow_cold | 9.36 | 5.85 | +513 | 8.7 | 22.4 |
| fast | 7.83 | 7.77 | -43 | 6.1 | 16.4 |

The old "10 ke-" photon carried 10.7 ke- at typical and 11.7 ke- at slow and slow_cold, so the count bench still read its expected totals.

## Fix

The thresholds are placed as the periphery would place them. Each deck first measures the test capacitor with a second instance of the same cell, its injection node held at the input's operating level, and then scans both thresholds with pulses of 5 and 15 ke- through the test capacitor. The scan bisects, for each charge and discriminator, the threshold at which it fires, and the gain and offset of each discriminator follow from the two levels. The window is then set at 6 and 16 ke-, and every charge of the counting sequence is given through the measured capacitor. The post-processing judges every photon's counted edges against its expected 0 or 1, and every readout against its photons' total. The long sequence adds photons 1.5 ke- either side of each threshold and a 100 ke- photon followed by one of 10 ke- 4 us later, in window and single-threshold mode.
