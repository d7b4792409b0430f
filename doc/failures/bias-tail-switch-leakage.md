# Tail switch leakage multiplied into the tail

With the power-down switch at the top of the vbns copy that sets the tail, its leakage at the fast corner (about 1.5 nA) was copied 38 times into the tail. The power-down tail reached 58 nA and in sat 41 mV from vref. The switch was moved to the foot of the stacked long units.
