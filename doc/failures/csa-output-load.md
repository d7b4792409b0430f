# Output load against series noise

The preamplifier output feeds the discriminators without a shaper, and about 45 % of its noise power at typical lies above 10 MHz. A cap_cmim of 100 fF on the output took ENC from 226 to 215 e- at typical and from 251.5 to 239 e- at slow, but only from 250.0 to 246.8 e- at fast, for a gain about 16 % lower. With 100 fF the power-down phase margin at typical fell from 50.7 to 40.7 degrees, and with 50 fF to 45.0 degrees. Making the damping device shorter or longer (L=8 um, 32 um) lowered it further. With the load switched off the output in power-down and parked on the damping node, the margin was 52.5 degrees and ENC 219, 245 and 248 e- at typical, slow and fast, but the power-down operating point of the loop bench at slow_cold fell back to the transient op. The load was left out.

A second version switched a 100 fF cap_cmim onto out through a transmission gate on pdb and left it floating in power-down. ENC fell to 212.5, 238.1, 210.3 and 243.6 e- at typical, slow, slow_cold and fast, and the phase margins were 59.2/49.7, 60.7/57.6, 59.9/50.8 and 53.5/65.9 degrees (enabled/power-down) with no transient fallback. Linearity (0.85 and 0.55 %) and return (0.42 and 0.88 us) at typical and slow passed. The wake bench at slow_cold stopped with 'timestep too small' 0.15 us after wake, where it gives 3 us without the load, so the load was left out again.

On the extracted core the switched load also raised ENC at fast from 247.3 to 261.0 e- and lowered the gain there from 7.90 to 6.65 mV/ke- (noise bench, fast, with and without the load, both with the reference filter). The load's node couples about 6 fF to the mirror node and 5 fF to vref in the drawn core.
