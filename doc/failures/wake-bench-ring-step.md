# Wake bench stop in the output's ring at fast

With the shutter opened by the wake schedule, the wake bench stopped at fast with 'timestep too small' 2.55 us after pd fell (time 1.02255 ms, wake bench at fast, extracted core), while the output was still ringing. The step bound after wake lasted 2 us, so the stop came 0.55 us after the bound ended. The bound now lasts 4 us after pd falls, which covers the ring at every corner (within 1 ke- of the baseline 2.1 to 3.7 us after wake, `wake_probe`), and the run at fast completes. Which node's edge the unbounded step spanned was not traced.
