# Trickle mirrors at the fast corner

At 85 C drain-induced leakage multiplied the trickle copies by up to five, the power-down current reached 207 nA and the power-down OTA saturated. The trickle chain was lengthened to 8 to 16 um and the tail trickle weakened, giving 172 nA for the preamplifier and bias.
