# Discriminator without wire loads

The comparator loop of minimum devices had no wiring capacitance, and transients stopped with 'timestep too small' at discriminator edges, at the fast corner after wake and at typical during start-up. Estimated wire loads of 0.5 to 2 fF were added on the internal nodes. The delay at 1 ke- of overdrive grew from 22 to 31 ns at typical.
