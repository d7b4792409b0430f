# Preamplifier loop oscillating in power-down

The two-pole preamplifier loop needs the OTA transconductance above that of the Krummenacher pair, and the trickle branch in power-down gives less. A PMOS from out to vfbk (W=0.15 um, L=8 um) that conducts only in power-down damps the loop. It carries a DC current that offsets the input in power-down, which is the cause of the wake disturbance recorded under wake.
