# Power-down phase margin of the drawn core

With the extracted core in place of the schematic, the power-down phase margin of the preamplifier loop fell from 51.4 to 36.1 degrees at slow_cold and to 32.0 degrees at typical (loop bench). The drawn core's wiring adds about 55 fF and 41 fF to the folding nodes and 29 fF to the mirror node, whose poles run on nA in power-down and so moved close to the 120 kHz crossover. A ten-unit power-down tail stack on twice the sink trickle left the tail as it was and doubled the folding currents, which gave 38.8 and 40.8 degrees. The damping capacitor was then raised from 860 fF to 2.4 pF (40 um square, over the array), which lowers the damping zero under the crossover: the margin is 54.9, 60.5, 52.4 and 53.0 degrees at typical, slow, slow_cold and fast (extracted, loop bench, the smaller of the enabled and power-down margins). A 34 um capacitor gave 51.2 degrees at typical and 49.9 at slow_cold.
