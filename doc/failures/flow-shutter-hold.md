# Hold of shutter at the shift gate

With din's chain budget (0.3 ns of hold), shutter missed hold by 0.24 ns at the slow corner at the shift gate's latch, whose enable comes through the clock tree and a NAND gate (second run of the flow, timed again from its 6_final.odb). The hold repair added no buffer there. shutter does not move near a clk edge, because clk is held for a period around each shutter edge. shutter and load are now given half the period on either side of a clk edge, and the next run showed a hold slack of 9.46 ns at that latch at slow and 9.78 ns at fast.
