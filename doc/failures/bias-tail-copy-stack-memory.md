# Tail copy's stack remembering the enabled state

The `pd_nodes` block bench compares each node after a power-down transient with the operating point taken with pd high. At slow_cold (schematic) the transient had settled within 100 us and then stood still, but away from that operating point: vbp 1.57 mV low, the preamplifier's tail 1.68 mV high, out 0.21 mV low and hold 0.19 mV low, the same after 1, 5 and 20 ms. A run of every node showed the cause in the bias block. The nodes of the enabled tail copy's stack (nstack_tail1 to nsw_tail) sat 15 mV below their operating-point level and rose by only 0.03 mV in 2 ms, a time constant of the order of a second.

## Cause

In power-down the copy's foot switches are off and the copy's gates stay on vbns at its power-down level (0.16 V at typical). Pd leaves the stack near its enabled levels, close to ground, and the stack can only charge through the copy's own subthreshold current from vbp, against the foot switches' leakage, which is a few fA at 0 C. That current is a few pA, a few percent of the power-down tail trickle on vbp, and it is mirrored 40 times into the tail. The power-down state of the OTA, and with it the level at which the loop holds hold, therefore depended on the length of the power-down up to seconds.

## Fix

A minimum PMOS (xlift_tail, gate pdb) lifts the copy's upper node to vdda in power-down. The copy's upper units then have both ends above their gate and draw nothing from vbp, and the stack below them relaxes on leakage without reaching vbp. Enabled, the device is off and its leakage goes into the copy below vbp. After 1 ms of power-down at slow_cold every listed node is within 7 uV of the power-down operating point (vbp), against 1.57 mV before (`pd_nodes`, schematic).

The wake at slow_cold did not move with it. From the steady power-down state and after 1 ms both runs gave 15 us before the change, with the same baseline to 1 e- in every photon slot (scratch copy of the wake bench, extracted core). The slow node set the power-down state by a few hundred uV on hold, but the dip on wake and the filter's window set the wake figure.

A smaller difference remains at typical and fast, and it is not a slow node. After 1 ms of power-down the transient sits 1.7 mV (typical) and 1.4 mV (fast) below the operating point in vbp, and 0.15 and 0.11 mV in hold, the same to 0.1 uV from 1 to 3 ms, while a transient started from the operating point with pd held high stays within 25 uV of it for 3 ms (fast). An operating point with abstol of 1e-15 and reltol of 1e-5 gives the same levels. With pd rising over 100 ns in place of 1 ns, the fast transient came within 0.3 uV of the operating point in hold after 1 ms, so the difference is left by the solver at the abrupt edge. That variant of the bench stopped with 'timestep too small' at the edge at typical, as the 1 ns edge does at fast with the present core, so the bench keeps the 1 ns edge and has no fast figures. The wake figure sees the difference only at fast, 7 us after 1 ms against 9 us from the operating point, where the baseline 7 us after wake is 108 e- above the reference against just under 100 e- (copy of the wake bench, extracted core).
