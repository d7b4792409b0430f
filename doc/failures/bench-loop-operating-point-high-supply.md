# Loop bench operating point at ss, 1.32 V, 0 C

At slow transistors, 1.32 V and 0 C the loop bench did not find the enabled operating point of the channel: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small'. The power-down pass converged. Without rshunt the result was the same.

The solution exists: a dc sweep of vdda from 1.08 V, where the operating point converges, reaches it in 2 mV steps, but fails at once in 20 mV steps, and a nodeset of every node converges in plain Newton iterations. So the failure is in the Newton path: a step from a guess some tens of mV off lands far from the solution across the high-gain nodes of the preamplifier and the discriminators. Whether the kit's compiled PSP models limit their Newton steps was not checked. Nodesets of in and out, of the bias lines and of the periphery's masters did not help, nor did more iterations alone or the KLU solver. ngspice's op starts from its default guess every time, so a sweep that reaches the solution cannot hand it to the ac analysis.

Fix: the bench steps gmin down by a factor of 5 rather than 10, with up to 500 iterations a step (gminfactor=5, itl1=500). With that, the operating point converges without the transient fallback at the crossing and at the four sign-off corners, on the extracted core before and after the damping device's change. A factor of 3 failed on one of the two extractions, and a factor of 2 or 1.5 on the other, so the setting is not a general cure: a run that falls back is still voided by the log check.
