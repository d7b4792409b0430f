# Operating point of the whole channel

At ss, 1.08 V and 0 C the operating point of the whole channel failed in the noise and loop benches, and in the counting and wake benches once the window had been set from the baseline, and at typical the counting bench's first operating point fell back to a transient operating point. Gmin stepping failed in nearly every run, and the failure moved between benches with changes as small as a threshold 20 mV away. The last iterate of a failed run held NaN on every node, starting from the mirror nodes of the preamplifier's top cascode (top1 and top2).

Nodes that only gates and off channels reach have no conductance of their own in an iterate far from the solution, so Newton's step there is unbounded. Every node now has a 1 TOhm shunt to ground (ngspice's rshunt), which draws at most 1.3 pA at 1.32 V against 1.5 nA in the smallest branch. Gmin stepping is skipped and the operating point goes straight to source stepping (gminsteps=0, noopiter), which follows the circuit up from zero supplies. In a transient, gmin stepping at a failed timepoint had ended a trim sweep of sample 1 with 'timestep too small'; without it the same sweep completes. Both options stand in `[spice]` of the sign-off configurations. With them the operating point converged in eight op-only copies of the count deck (typical, slow, slow_cold and fast, each at two threshold settings, schematic), four of which had failed without them.

KLU, which the benches had used since an earlier fix of the slow_cold operating point, stopped the nominal trim sweep with 'timestep too small' at a discriminator edge with these options, where the default sparse solver completed it. Every bench now uses the sparse solver, which also converged the eight op-only cases.
