# Timestep too small in the trim sweeps

Nine of thirty trim samples stopped with 'timestep too small' during the threshold ramps, with the step limited to 100 ns. The same sample completed with the step limited to 20 ns, so the ramps now run with a 20 ns limit.
