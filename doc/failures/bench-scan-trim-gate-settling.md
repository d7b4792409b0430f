# Threshold scan during the settling of the trim gate line

The threshold scan first started 1 us after the configuration load. At fast its first 5 ke- pulse (1.5 us) fired the low discriminator with the threshold at 0.64999 V, while in a run that did not use that pulse, the 5 ke- pulses from 6.5 us on left it quiet up to 0.65070 V. The decision taken on the first pulse moved the placed low threshold by 0.7 mV, about 90 e- (count bench, fast, extracted core and test capacitor).

## Cause

The gates of all 62 unit devices of both trim DACs hang on vtg, which the periphery's trim master, a diode carrying 12.1 nA, holds through its line (10 kOhm and 1 pF in the periphery fixture) and a pass device. When reset loads the trim codes, the bit switches kick vtg through the units, and the master's small conductance brings the line back with a time constant of about 6 us at fast and slow and 4.5 us at slow_cold. It is 6.7, 5.3 and 4.4 mV from its final level 1 us after reset, 1.3, 1.2 and 0.6 mV after 10 us and 0.2, 0.2 and 0.07 mV after 20 us at fast, slow and slow_cold (count deck with the scan's pulses at zero and vtg saved, schematic bias block and trim DACs, extracted core). Every DAC current, and with it both thresholds, follows vtg.

## Fix

The scan starts at 11.5 us. Its first pulse of each charge only sets the bracket from its peak, and the bisection starts at 16.5 us, where vtg is within about 0.4 mV of its final level. A configuration load that changes a trim code during operation would kick vtg in the same way, so thresholds should be scanned, and photons counted, some 20 us after such a load.
