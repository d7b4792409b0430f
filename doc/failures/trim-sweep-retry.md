# Trim runs stopping at discriminator edges

With a 20 ns step limit, ten of thirty trim samples still stopped with 'timestep too small' during the threshold ramps or failed their operating point, each in a different place. A failing sample completed with 5, 10 and 40 ns limits, so the failures are numerical. Every trim run is now tried again with a 10 ns limit, and then with a 40 ns limit and the sparse solver, three attempts at most. The ramps also set every source through parameters and reset the circuit before each transient.
