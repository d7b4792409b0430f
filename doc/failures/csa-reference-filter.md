# Reference filter in the pixel

The vref line adds 55 e- at typical through the thermal noise of its 10 kOhm source. A series element and a cap_cmim from the pair's gate to vssa were tried. An NMOS of W=0.15 um, L=20 um in triode (about 1 Mohm) with 490 fF made 38 e- of its own, because its corner (some hundreds of kHz) lies where the input sees the series noise with a gain of (C_in + C_f)/C_f. A filter corner far below the Krummenacher corner needs about 10 Mohm and 1 pF. With an NMOS of L=160 um and 1 pF, the gate node was defined only through 10 Mohm, and the operating point at typical needed source stepping after gmin stepping failed. The filter was left out. A resistor of that value in rhigh is several hundred um long.

The filter is now in the pixel as a PMOS of W=0.15 um, L=20 um with its gate on vssa (about 10 Mohm at typical, 17 Mohm at slow_cold) and a 1 pF cap_cmim. An NMOS with its gate on vdda settled 53 mV above vref at fast through its own gate leakage, and the PMOS alone charges the capacitor too slowly from a cold start, so a minimum NMOS on the local inverse of pdb shorts the filter in power-down. With the solver options of the sign-off configuration every operating point converged without the transient fallback. Its own noise is 12 e- at typical and 19 e- at fast.
