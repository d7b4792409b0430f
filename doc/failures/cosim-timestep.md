# Timestep too small in the wake run

The wake run stopped with 'timestep too small' at a discriminator edge about 15 us after wake. The same run completed with 2 ns edges on the logic's output bridges, which drive only observation nodes, so those edges were set to 2 ns.
