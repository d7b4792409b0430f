# Replica diode below saturation (open)

The vbr diode is a 1/8 um NMOS that matches the replica sinks of the preamplifier and carries about 2 nA from the trickle mirror. At that current it sits in weak inversion with vgs, and so vds, at 0.104 V at typical and 0.034 V at the fast corner, while its saturation voltage is about four thermal voltages. The bias headroom bench gives a margin of -3 mV at typical, -57 mV at slow, -94 mV at fast and +61 mV at slow_cold, against the 50 mV that every other mirror and cascode device of the block meets. Because the diode is out of saturation and its copies are not, the replica sinks carry 1.2 times the diode current at typical and 2 times at the fast corner, which is one cause of the short compensation filter time constant at the fast corner.

Three changes were simulated and none is adopted:

| Change | vbr at typical | Margin at typical | Margin at fast |
|---|---|---|---|
| 1/8 um diode as drawn | 0.104 V | -3 mV | -94 mV |
| 0.5/16 um diode, four times the density | 0.134 V (+29 %) | +26 mV | -70 mV |
| drain lifted by an NMOS follower with a 5.6 nA load and 1 pF of cap_cmim compensation on the drain | 0.101 V (-3.3 %) | +148 mV | -102 mV |

A denser diode cannot reach 50 mV without moving vbr by far more than the 2 % that the preamplifier design allows, and it still fails at the fast corner. The lifted drain needs about 1 pF at a node that carries 2 nA, because the follower drives the 0.5 pF decoupling of vbr; a MOS capacitor of that size leaks more than 1 nA through its gate, and with a MIM capacitor the follower's small gate drive at the fast corner still leaves the diode out of saturation. The cure lies with the replica sinks themselves: a narrower, longer replica pair and diode would set vbr above 0.2 V, which is a change of the preamplifier's filter design.
