# Trim DAC run of the model bench

The model bench first found the trip level of a discriminator with its trim DAC and the bias block by DC sweeps of its input, as the trim DAC block bench does. Each sweep that crossed the trip lost convergence at the regenerative point, where ngspice fell back to gmin and source stepping, which took about 10 s. Four codes and the release took 103 s at typical, and 33 s with a coarse sweep and a fine one around each level, against about 3 minutes for the whole bench.

The input is now ramped at 2 mV/us in one transient, with the code changed at either end of a ramp. A fast return of the input through the hysteresis band, at 60 mV/us with a 100 ns step limit, stopped the first such run with 'timestep too small' at the discriminator's release. The input now only moves at the slow rate, and the run takes about 20 s. The trip levels agree with the DC sweeps within 0.3 mV at typical.

With the logic's input cell on the discriminator outputs and the estimated wire loads of the bias block and the trim DACs, the run at fast stopped with 'timestep too small' at 93.7 us, at a regenerative edge of the slow ramp, with the 100 ns step limit (model bench at fast, clean-clone sign-off run). The limit is now 20 ns, and the same deck runs through at fast in 38 s.
