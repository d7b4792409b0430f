# Power-down operating point (open)

Each power-down switch in series with an off current source leaves a node that only leakage defines in power-down (the source and switch pairs under vbpr, the tail copy's foot, the stacked switches). The enabled operating point, from which every bench starts, converges by gmin stepping at all four corners in the current and bias_pd benches. The power-down operating point is numerically marginal. At typical it needs source stepping, and at slow_cold it fails gmin and source stepping, as it did before the trickle changes. A 1 TOhm shunt on every node of the block makes it converge at once, but no kit device gives so weak a definition.

Two changes that removed such nodes were simulated and dropped. Switching the four vbpr sources off by their gate alone, without series switches, made the power-down operating point converge at slow_cold but left the enabled one at the fast corner needing source stepping. Moving the tail trickle stack's switch from its foot to its top, so that the stack holds its own nodes while enabled, stopped the bias_pd transient with a timestep too small at vbp when pd rose at typical. Small edits anywhere in the block move these failures between corners without a pattern. The loop bench, which needs a power-down operating point for its AC run, therefore still has no slow_cold figure. At typical the loop bench's operating points, enabled and powered down, now converge only by source stepping, where the block before the trickle changes converged by gmin stepping; its margins are 59.2 deg enabled and 49.9 deg powered down.
