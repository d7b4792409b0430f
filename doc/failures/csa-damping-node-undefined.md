# Damping capacitor node without a DC path at slow_cold

The precharge of the power-down damping capacitor was a single NMOS with its gate at vdda, passing vfbk (0.72 V). At ss, 1.08 V and 0 C it sits below threshold with body effect, so the capacitor node had no DC path other than subthreshold leakage. The operating point of every preamplifier bench failed there (gmin and source stepping, then the transient op, with NaN at the top mirror). The precharge is now a transmission gate, its PMOS half driven by a minimum inverter of pdb inside the preamplifier. The enabled operating point then converges at slow_cold in the noise, linearity, recovery and headroom benches.
