# Cascode level diode in weak inversion

The 1/2 um diode under the cascode replica ran at 0.25 uA in weak inversion, and at the fast corner its drain sat only 39 mV above its saturation voltage. The level diode is now 0.5/3.5 um and the replica above it 1/10 um, so the level diode stays 70 mV into saturation at the fast corner while vcn at typical moves by less than 0.1 %.
