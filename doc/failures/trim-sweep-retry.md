# Trim runs stopping at discriminator edges

With a 20 ns step limit, a few of thirty trim samples stopped with 'timestep too small' during the threshold ramps, each in a different place, always naming the periphery's bias master (xperiphery.master_bn) as the node in trouble. Every run had been tried again with other step limits and solvers, which hid the failures. The retries are gone. Three fixes were tried on the failing decks and the thirty samples (schematic, typical):

| Attempt | Samples stopped |
|---|---|
| 20 ns limit, sparse solver | 3 of 24 |
| 20 ns limit, backward Euler for the whole deck | 2 of 12; the gain pulse also read 3.2 % low at 1 ns steps |
| 20 ns limit, 1 pF on each periphery master | 8 of 30 |
| 5 ns limit | none; sample 25 fell back to a transient operating point |

These runs found their operating points by source stepping alone, which the final configuration no longer does (see the note on the operating point of the whole channel). A failing ramp completed after any small change to the deck (another solver, another step limit, another integration method), so the stops are numerical. The ramps now run with a 5 ns step limit, and a run whose log shows a stop or a transient operating point fails its sample.

With the periphery's masters fed by a source with a compliance instead of an ideal source and a clamp (see the note on the periphery master clamp), a 20 ns limit was tried again on the thirty samples (extracted core, typical). Two samples (17 in the coarse ramps, 21 in the fine ramps) still stopped with 'timestep too small' at master_bn, so the clamp was not the cause of these stops and the 5 ns limit stays. The node is named only because it comes first in ngspice's order; the stops came at discriminator edges, where a step that spans the regenerative edge can stop a run (see the note on numerical stops at the regenerative edges of the discriminators).
