# Clamp headroom at slow_cold

At ss, 1.08 V and 0 C the supply is below the sum of the comparator and clamp source-gate voltages and the load's drain voltage, so cmp sat at 0.07 V and the clamp barely regulated. The clamp was widened to 4 um, which leaves cmp at 0.11 V.
