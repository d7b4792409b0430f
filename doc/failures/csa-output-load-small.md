# A small output load

A 20 fF cap_cmim on the output (3.6 um square) lowered ENC from 223.9 to 220.9 e- at fast_mim_worst and from 190.3 to 186.9 e- at typical (`noise_terms` block bench, schematic, Cf at 3.75 um, pair at 0.25 um), and raised the enabled phase margin at fast to 47.5 deg on the schematic. The nonlinearity at fast rose to 2.80 % on the schematic. The load lowers the power-down phase margin and gave the wake bench a numerical stop in the trials of the output-load note, and the extracted core coupled its node to the mirror and to vref, so it was left out.
