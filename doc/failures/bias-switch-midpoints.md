# Nodes between two off devices

Each power-down switch in series with a current source left a node that only leakage defined once both devices were off. The tail trickle stack had its switch at the foot, so while enabled its five nodes sat between off devices, and the enabled operating point at the fast corner needed source stepping. The stack's switch now sits on top, where the stack itself holds its nodes at vssa while enabled. The four vbpr sources no longer have switches of their own, because the pull-up on vbpr turns them off and a 2/2 um source at zero gate drive leaks no more than the former pair.

The power-down operating point is still numerically marginal. At slow_cold it fails gmin and source stepping, as it did before these changes, and small edits anywhere in the block move the failure between corners without a pattern, while a 1 TOhm shunt on every node of the block makes it converge at once. No kit device gives such a weak definition, so the benches reach power-down by a transient from the enabled operating point, which converges at every corner. The loop bench, which needs a power-down operating point for its AC run, has no slow_cold figure for this reason.
