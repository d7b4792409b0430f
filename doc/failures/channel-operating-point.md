# Operating point of the whole channel

At ss, 1.08 V and 0 C the operating point of the whole channel failed in the noise and loop benches, and in the counting and wake benches once the window had been set from the baseline, and at typical the counting bench's first operating point fell back to a transient operating point. Gmin stepping failed in nearly every run, and the failure moved between benches with changes as small as a threshold 20 mV away. The last iterate of a failed run held NaN on every node, starting from the mirror nodes of the preamplifier's top cascode (top1 and top2).

Nodes that only gates and off channels reach have no conductance of their own in an iterate far from the solution, so Newton's step there is unbounded. Every node now has a 1 TOhm shunt to ground (ngspice's rshunt, in `[spice]` of every sign-off configuration), which draws at most 1.3 pA at 1.32 V against 1.5 nA in the smallest branch. With it the operating point converged in eight op-only copies of the count deck (typical, slow, slow_cold and fast, each at two threshold settings, schematic), four of which had failed without it.

KLU, which the benches had used since an earlier fix of the slow_cold operating point, stopped trim sweeps with 'timestep too small' where the default sparse solver completed them, so every bench now uses the sparse solver. Skipping gmin stepping in favour of source stepping alone (gminsteps=0, noopiter) was tried and dropped: the loop bench's enabled operating point at slow_cold then fell back to a transient operating point, which it does not with both methods.
