# Recovery bench passing a dead channel

The recovery bench took its 1 % band from the excursion that it measured and judged nothing else. With the planted fault of the Krummenacher tail at the pair's length, the output sits at the supply at the slow corner and the excursion of 30 ke- was 0.07 mV (design review, DR24, recovery bench at slow on the extracted core). The return figure of 8.7 us then came from solver jitter inside a band of 0.7 uV, and an output that never left the band gave -1 us, which meets the row's maximum.

## Fix

The bench now places a 2.5 ke- photon at 1 us and the 30 ke- photon at 21 us, in a run of the same 151 us. The gain of the small photon predicts the large excursion, and the return figure is printed only when both of the following hold:

- the gain is at least 1 mV/ke-, which a feedback capacitor up to 160 fF still gives
- the large excursion is 0.7 to 1.6 times the prediction

A dead channel can answer in proportion to the charge, so the floor on the gain is needed as well as the ratio. The ratio's range is wide because a channel at the nonlinearity row's limit of 3 % can put the 2.5 ke- peak 900 e- off its line, which moves the prediction by up to 36 %. It still rejects a factor of 2 either way. When a test fails the bench prints a line that gives the reason and no `return_us`, so the row fails for its missing figure. The measurement is an include shared with PWL cases in the tests, which check a healthy pair with a known return time, a large pulse of half and twice the prediction, a dead channel whose residue is proportional, an output outside the band at the end of the run, and missing or garbled inputs.

Two numerical effects showed up on the way. The 20 ns step limit read the small photon's peak 7 % high at slow_cold (6.76 against 6.30 mV/ke-, recovery bench at slow_cold without and with the bound below) and the large one's 2 % high (190.3 against 186.6 mV), so both peaks are now bounded to 1 ns steps over 120 ns, with a flat top on the bounding pulse so that its breakpoints hold beyond its first period. The baseline before the large photon also sat 45 uV below the one at 1 us at slow_cold, and that shift moved the sampled return figure by a whole 20 ns step, from 0.645 us with the photon at 1 us (the earlier deck) to 0.662 us with the photon at 21 us (both runs at slow_cold before the bound). The crossing is now interpolated between the last sample outside the band and the next, which gives 0.664 and 0.665 us on the waveforms of those two runs.

## Figures

Extracted core with the other blocks from their schematics, recovery bench, `signoff sim signoff/laupix.toml recovery --corner CORNER`, one corner a run:

| Corner | Return (us) | Excursion (mV) | Gain of 2.5 ke- (mV/ke-) | Ratio |
|---|---|---|---|---|
| typical | 0.665 | 226.8 | 7.405 | 1.021 |
| slow | 0.455 | 197.1 | 6.433 | 1.021 |
| slow_cold | 0.666 | 186.6 | 6.305 | 0.987 |
| fast | 0.710 | 243.7 | 8.026 | 1.012 |

With the Krummenacher fault applied to a copy and the core redrawn, the recovery bench at slow gives an excursion of 0.012 mV and a gain of 0.0004 mV/ke- with the output at 1.08 V, and prints no return figure because the channel is dead. The current bench at fast on the same copy reads 344 nA in power-down, above the specification's 200 nA, as the patch states.
