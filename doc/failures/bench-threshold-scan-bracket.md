# Threshold scan bracketed too close to the peak

The threshold scan first bisected each threshold within 5 mV either side of the pulse's peak at the preamplifier output. At typical no 15 ke- pulse fired either discriminator up to 4.6 mV above the peak, so the upper end of the bracket was never reached and the deck stopped with the threshold undecided.

## Cause

A discriminator fires only when the output passes its threshold by some millivolts, and the overdrive grows with the charge. It is 4.4 and 7.5 mV at 5 and 15 ke- at typical, 3.4 and 6.0 mV at slow, 4.8 and 7.1 mV at slow_cold and 0.6 and 2.4 mV at fast (count bench, extracted core and test capacitor). The scan measures this as the discriminator's offset and a gain 2 to 5 % below that of the peaks (6.97 against 7.28 uV/e- at typical). The peak of the same charge also moves by up to 0.8 mV between scan pulses (slow, 15 ke-), most at the first pulse, whose thresholds lie far from it.

## Fix

The bracket runs from 5 mV below to 13 mV above the peak of the first pulse of each charge, and seven more pulses bisect it to 0.14 mV, about 20 e-. Whether the first pulse fired is not used, because it is tried at the typical gain before the bracket is known and early in the settling of the trim gate line (failure note on the threshold scan during that settling). A bracket that no pulse closed from both sides stops the deck with an error, so a threshold is never placed at a bracket's end.
