# Trim runs stopping at discriminator edges

With a 20 ns step limit, ten of thirty trim samples stopped with 'timestep too small' during the threshold ramps or failed their operating point, each in a different place. The stop examined again (sample 1, coarse sweeps) came right after ngspice's gmin stepping at a failed timepoint. Every run was first tried again with other step limits and solvers, which hid the cause. The retries are gone: the sign-off configuration skips gmin stepping and shunts every node (see the note on the operating point of the whole channel), and a trim run whose log shows a transient operating point or a stop fails its sample.
