# Power-down tail not tracking the sinks

The power-down tail was copied from vbr by a 0.3/32 um NMOS. At the fast corner the long copy ran at about five times its ratio to the 1/8 um vbr diode, so the preamplifier tail trickle reached 49 nA against 68 nA in the folding sinks, and the OTA drew 68 nA of the 198 nA in power-down. The tail trickle is now taken from vbns by five sink units in series, switched in by pdd, so tail and sinks come from the same diode and keep a ratio of about one to three and a half at every corner. The enabled tail copy's foot switch became two in series, because its off leakage of 0.23 nA was copied 38 times into the tail at the fast corner.
