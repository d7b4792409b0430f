# MOS capacitor as a blocking capacitor

A thin-oxide MOS gate at 0.72 V leaks 2.4 nA per 100 um2 at typical and 14.6 nA at the fast corner, which left in 9 mV away from vref in power-down. The damping capacitor is a cap_cmim.
