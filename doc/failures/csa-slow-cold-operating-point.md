# Operating point at slow_cold

With reltol=1e-4 the DC operating point did not converge at slow_cold and landed in a state with the compensation device off, so the recovery bench read 150 us. The preamplifier benches use the default reltol.
