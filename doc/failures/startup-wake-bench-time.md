# Run time of the start-up and wake benches

The start-up bench runs two transients of 525 us with 98 photons each, and the wake bench a transient of 1.06 ms, most of it in power-down. Both had a step limit far below what their waveforms need: the post-processing samples the output 50 ns before each photon, where it moves slowly, and reads the pulses and counter edges that the step control resolves anyway.

| Bench (extracted core), CPU time at one corner | Typical | Slow | Slow_cold | Fast |
|---|---|---|---|---|
| Start-up, 50 ns step limit | 11m32s | 10m43s | 10m26s | 11m53s |
| Start-up, 500 ns step limit | 9m59s | 8m36s | 9m09s | 9m50s |
| Wake, 20 ns step limit | 8m47s | | | 8m49s |
| Wake, 100 ns step limit | 4m05s | 3m50s | 3m57s | 4m14s |

The start-up figures are the same at both limits at every corner, and from 71 us on the sampled baselines agree to 1 e- at typical and fast, 2 e- at slow and 9 e- at slow_cold, where the largest differences sit at offsets of thousands of electrons. A 1 us limit gives the same figure at typical and no shorter run. The start-up bench saves little because its cost lies in the photons: about 130 accepted timepoints a photon at about four iterations each, with a fifth of all steps rejected.

The wake bench at a 500 ns limit took 3m01s at typical with the same figures, but the baseline sampled 2 us after wake moved by 44 e-, so 100 ns was kept. At 100 ns the baselines sampled from 5 us after wake on agree with those at 20 ns to 2 e- at typical and fast.

The reference run of the start-up bench cannot be shortened without changing its criterion. Every photon from the ready time to the end is compared with its own reference baseline, and at slow the reference settles to within 2 e- only about 300 us after its first photon.

ngspice lowers the truncation tolerance (trtol) from 7 to 1 when XSPICE devices are present. With `xtrtol=7` a 81 us piece of the start-up reference took half the iterations, but the cold start-up run at typical then stopped with 'timestep too small' at 31.8 us, so the option is not used.

The trim search spends about 45 % of each sample in operating points (timed on the coarse run of sample 1 at typical, extracted core) of the whole channel, one for each of its eleven transients. Ramps at one leakage were tried as segments of one transient, the threshold falling back between them and the trim code changing while both discriminators were off, which saves four operating points a sample. Sample 1 at typical (extracted core, the trim command run alone on that sample's netlist from a sign-off run) then read its mid-code threshold 144 e- lower and its leakage shift 144 e- larger than with a transient of its own, because a ramp that followed a code change of 16 steps began 0.4 us after the change, and a longer settling time would cost what the saved operating points save. The trim search keeps one transient a ramp.

The coarse ramps of the trim search were also run at 20 mV/us in place of 10 mV/us (samples 1 to 4 at typical, extracted core, `signoff sim ... trim --samples 4 -j 4`). The four samples took 195 s against 220 s, 12 % less, and the sigma after trim hardly moved (32.6 and 33.9 e- high). The trimmed thresholds of samples 1, 3 and 4 moved by about 90 e- all the same, because the global level is taken from the nominal pixel at the coarse rate and the fine trips at 2 mV/us no longer see the same comparator delay. The coarse rate stays at 10 mV/us.
