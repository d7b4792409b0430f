# Filter time constant at the fast corner

To raise tau_c at the fast corner, the replica sinks (xrsink, xrcancel) were halved and xseries shortened to L=7.5 um, which gives 33 us at fast and 94 us at typical. The weaker replica branch left the filter nodes defined by under 1 nA, and the operating point at typical then needed source stepping after gmin stepping failed, with the discriminators removed as well. The change was not kept, so tau_c stays at 28 us at the fast corner.
