# Loop bench operating point in power-down at slow_cold

With the damping node fixed, the loop bench still fell back to the transient op at slow_cold, in its power-down pass only, where the OTA, the Krummenacher loop and the bias run on nA trickle currents. A temperature sweep from 27 C to 0 C reaches the same solution, so the solution exists and the failure is in the Newton path from the default guess. The bench now sets in and out by `.nodeset` to the periphery's vref and vfbk, where the loop holds them.

The same pass showed a crossover phase of +230 degrees, because the unwrapped phase had gone once round, and the bench printed a margin of 410 degrees. It was not the smaller margin, so pm_deg was right, but the power-down margin is now brought into one turn before it is printed (50.5 degrees at slow_cold).
