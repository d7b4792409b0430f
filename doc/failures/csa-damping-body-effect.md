# Power-down phase margin at ss, 1.32 V, 0 C

At slow transistors, 1.32 V and 0 C with worst-case passives, a crossing that the sign-off corners do not hold, the preamplifier's power-down loop had 39.4 degrees of phase margin (extracted core, loop bench), against 45, and the enabled loop 56.7 degrees.

Cause: the power-down crossover is set by the trickle OTA's transconductance into the damping device xdamp, a PMOS in triode, and the 2.4 pF damping capacitor. xdamp's bulk was on vdda, so its body effect grew with the supply: alone, with out at 0.71 V, it is 3.50 MOhm at ss, 1.08 V, 0 C and 4.16 MOhm at ss, 1.32 V, 0 C. The trickle OTA's weak-inversion transconductance is highest cold. The crossover moved from 130 kHz to 153 kHz, toward the poles of the folding nodes, which run on nA in power-down.

Fix: xdamp's bulk is on damp, in an n-well of its own beside the row's vdda well. Its resistance no longer follows the supply (2.70 MOhm at ss, 0 C at both supplies, 1.73 MOhm at ff, 1.32 V, 0 C). The extracted core's power-down margin at that crossing is 53.7 degrees, with a crossover of 116 kHz. At the sign-off corners the power-down margins are 55.8, 67.0, 55.1 and 86.2 degrees (typical, slow, slow_cold, fast), against 51.7, 64.0, 48.5 and 80.8 before, and the enabled margins fall by 0.2 degrees at most. The well is on damp rather than on out, so that its junction to the substrate loads the 2.4 pF node and not the output. The length stayed at 16 um: the lower resistance lowers the crossover at every corner.

The layout first placed the two wells 2.2 um apart. That meets NW.b1 (1.8 um), but the kit derives a buried layer 1 um inside the wide vdda well, and NBL.c (3.2 um) failed. Two wells of different nets side by side are now 3.2 um apart.
