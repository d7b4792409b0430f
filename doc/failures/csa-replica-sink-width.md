# Width of the replica sinks

At fast the vbr diode sits below saturation and the replica sinks draw twice its current, so the shot noise of xrcancel, which lands on the input, makes the filter term 44 e- at fast_mim_worst against 28 e- at typical. Halving xrsink and xrcancel (W=0.5 um, L=8 um) lowered the term to 35 e- and ENC from 223.9 to 221.4 e- at fast_mim_worst (`noise_terms` block bench, schematic, Cf at 3.75 um, pair at 0.25 um). It also halves the replica current that sets tau_c, which doubles the filter time constant at every corner (133 us becomes about 260 us at slow), and the wake after power-down relaxes with it. The sinks keep their width.
