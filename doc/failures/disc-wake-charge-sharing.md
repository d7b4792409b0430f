# Charge sharing on wake

The DAC enable switch shared charge between the discharged DAC node and the summing node on wake, and the summing node fell from 1.2 V to 0.5 V, so both discriminators pulsed. The output is blanked for about 1 us after wake by a 50 fF capacitor charged from the bias, which scales with the bias ramp.
