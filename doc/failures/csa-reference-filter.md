# Reference filter in the pixel

The vref line adds 55 e- at typical through the thermal noise of its 10 kOhm source. A series element and a cap_cmim from the pair's gate to vssa were tried. An NMOS of W=0.15 um, L=20 um in triode (about 1 Mohm) with 490 fF made 38 e- of its own, because its corner (some hundreds of kHz) lies where the input sees the series noise with a gain of (C_in + C_f)/C_f. A filter corner far below the Krummenacher corner needs about 10 Mohm and 1 pF. With an NMOS of L=160 um and 1 pF, the gate node was defined only through 10 Mohm, and the operating point at typical needed source stepping after gmin stepping failed. The filter was left out. A resistor of that value in rhigh is several hundred um long.
