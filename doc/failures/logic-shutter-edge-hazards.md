# Shutter edges against photon edges

Two hazards at the edges of an exposure were found when the logic was constrained for the OpenROAD flow. Neither is mended, and both stand in the pending list.

## Runt counter clock at the falling edge of shutter

The photon clock is the inverse of disc_l, so it idles high, and its gate latch is cleared by a low shutter whatever disc_l does. That clear is what lets the shift clock through after the exposure, because an idle-high gated photon clock would otherwise hold the counter clock high. If shutter falls within a flop's minimum pulse width after disc_l falls, the counter clock rises for the count and falls again at once. Each flop then either takes its new value or keeps its old one, so the word read out can be a state that is neither count. The window is the minimum clock pulse width of the kit's flops, a fraction of a nanosecond against exposures of microseconds or more.

A mend must give both gated clocks the same idle level, for example both idling high and combined in an AND, with the shift moved to the falling edge of clk and the shift gate's latch open while clk is high. That changes the shift timing, the constraints and the logic benches, and was not attempted.

## Metastable start of the exposure

started samples opened on the rising edge of disc_l, and opened is set by the rising edge of shutter with no timing relation to disc_l. A disc_l edge at a shutter rise can leave started metastable, and fresh (opened xor started) then drives the asynchronous seed load of the counter while the first photon may be counted. The logic bench drives such edges in zero-delay simulation, which cannot show metastability. The periphery cannot hold disc_l, so the mend would be a synchroniser of shutter in the photon domain, which has no free-running clock.
