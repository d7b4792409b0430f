# Threshold scan bracketed too close to the peak

The threshold scan first bisected each threshold within 5 mV either side of the pulse's peak at the preamplifier output. At typical no 15 ke- pulse fired either discriminator up to 4.6 mV above the peak, so the upper end of the bracket was never reached and the deck stopped with the threshold undecided.

## Cause

A discriminator fires only when the output passes its threshold by some millivolts, and the overdrive grows with the charge. At typical it is 4.3 mV at 5 ke- and 7.5 mV at 15 ke-, at slow_cold 4.8 and 7.0 mV, and at fast about 0 and 2.1 mV (count bench, extracted core and test capacitor). The scan measures these as the discriminator's offset and a gain about 5 % below that of the peaks (6.95 against 7.28 uV/e- at typical).

## Fix

The bracket runs from 5 mV below to 13 mV above the peak, and eight pulses of each charge bisect it to 0.14 mV, about 20 e-. A bracket that no pulse closed from both sides stops the deck with an error, so a threshold is never placed at a bracket's end.
