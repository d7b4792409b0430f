# Preamplifier loop oscillating in power-down

The two-pole preamplifier loop needs the OTA transconductance above that of the Krummenacher pair, and the trickle branch in power-down gives less. A PMOS from out to a damping node (W=0.15 um, L=16 um) that conducts only in power-down damps the loop. Its first version ended on vfbk and carried DC current, which is the wake failure recorded under wake offset.
