# Transient stops at the periphery's bias master

The supply-current run at typical stopped with 'timestep too small' 0.5 us after pd rose, naming the periphery's bias master (xperiphery.master_bn) as the node in trouble, and the trim ramps had stopped the same way. Each master was fed by an ideal current source, which nothing limits in an iterate far from the solution. A kit diode (dpantenna) from each master to the periphery's supply was then added to stand for the source's compliance, and the supply-current run completed at typical and fast (sign-off run).

The start-up run at fast then stopped 30.215 us into the run, 0.2 us after pd fell, with the step down to 6e-20 s and the area diode of the clamp on master_bn named (extracted core, start-up bench). No node of the periphery was moving at the stop. master_bn sat at its operating level of 0.306 V, 1 V below the supply, so the clamp was reverse biased and carried nothing, and master_bn moved by less than 1 mV over the last 0.1 us. The fast nodes were those of the waking channel: the hysteresis nodes of both discriminators fell from 1.1 V to 20 mV and the preamplifier's top mirror and vcn moved. The clamp had worked only during the supply ramp, when master_bn reached 0.306 V within 1 us while the supply stood at 0.14 V, and carried the excess until the supply passed the master at about 2.3 us.

The cold run alone, to 34 us at fast, was repeated with copies of the clamp.

| Periphery masters | Cold run at fast, to 34 us |
|---|---|
| ideal source and dpantenna clamp | stops at 30.215 us, clamp's area diode named |
| ideal source, clamp without its series resistance | completes |
| ideal source, clamp without its junction capacitance | completes |
| ideal source, no clamp | completes |
| source with compliance, no clamp | completes |

The stop needs both the series resistance and the junction capacitance of the kit diode. Each of its three diodes has an internal node between them (about 280 kOhm and 0.5 fF in the area diode, a time constant near 0.1 ns). The likely mechanism is the diode's convergence test, which includes the current of that capacitance. That current grows as C over the step, so once the waking channel forces short steps the test fails at ever shorter steps. The clamp is a numerical hazard of the fixture, not a property of the channel.

Each master is now fed by a behavioral source with the compliance of a PMOS current source: its current is the nominal value times a smooth step of the voltage left across it, which falls away over the last 0.3 V below the supply and never reverses. It delivers 1 uA, 60 nA and 12.1 nA to within 4 ppm at every corner, where at least 0.64 V is left across it (operating point, extracted core), and it is noiseless like the DC current of the periphery model. During the supply ramp the masters now rise with the supply instead of above it, which is the more pessimistic start for the channel.

## Figures with the new source

| Bench and corner (extracted core) | Ideal source and clamp | Source with compliance |
|---|---|---|
| Start-up, typical (us) | 141 | 151 |
| Start-up, slow (us) | 286 | 286 |
| Start-up, slow_cold (us) | 251 | 256 |
| Start-up, fast (us) | no figure | 76 |
| Wake, typical, slow, slow_cold, fast (us) | 9, 23, 11, 17 | 9, 23, 11, 17 |
| Supply current enabled, typical (uA) | 18.16 | 18.16 |
| Supply current in power-down, fast (nA) | 172.9 | 172.9 |
| Counting errors, typical | 0 | 0 |
| ENC, typical (e-) | 221.56 | 221.67 |
| Return to 1 % after 30 ke-, typical (us) | 0.639 | 0.627 |
| Phase margin, typical (deg) | 54.2 | 54.2 |
| Nonlinearity, typical (%) | 0.19 | 0.19 |

No run log holds 'Transient op started' or 'timestep too small'.

Start-up takes 10 us longer at typical and 5 us longer at slow_cold. The masters no longer stand at their levels from the first microsecond of the ramp but follow the supply up (vkrum 0.31 V against 0.33 V at 10 us, typical), so the compensation filter, which settles on the power-down loop while pd is held, is 32 mV further from its level when pd falls (the compensation device's gate at 0.522 V against 0.490 V at 30 us, and 0.364 V enabled). Every photon is counted once from 66 us on at typical, and the figure is set by the baseline, which comes within 100 e- of the enabled run two photons later than before. A real periphery's currents cannot appear before its supply, so the new figures are the fairer ones.

The output noise is unchanged. The ENC moved by 0.11 e- because the gain that the noise bench takes from a short transient moved from 7.349 to 7.345 mV/ke-.

The return time moved by less than one step of its measure, which takes the last saved timepoint outside the 1 % band at a 20 ns step limit. Both outputs cross the band near 645 ns after the photon and agree there to 0.01 mV.

The compliance source did not remove every stop at master_bn. With the filter's wake switches and the headroom sizes of the preamplifier, the start-up run at typical stopped with 'timestep too small' 0.1 us after pd fell, again naming master_bn (start-up bench, extracted core), while slow, slow_cold and fast completed. Variants of the same circuit with one more minimum switch completed at typical (146 us) but stopped the supply-current run at typical at the same node. The stop moves with any change of the netlist.

The node named was not the cause of any of these stops: ngspice names the first node in its order that fails the convergence test, and master_bn is the first node of the channel benches after the supplies. The recovery stop at slow_cold came in a step that spanned a regenerative edge of a discriminator; the start-up and supply-current stops came at edges of pd, which were not looked at as closely. The benches now bound the step across the discriminator and pd edges they schedule (see the note on numerical stops at the regenerative edges of the discriminators). The compliance source stays, as the fairer model of the periphery during the supply ramp.
