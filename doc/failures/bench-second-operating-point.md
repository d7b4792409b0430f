# Second operating point in the counting benches

The counting benches first found the baseline with an operating point and then altered the threshold sources before the transient. At slow_cold the transient's own operating point then failed, although a fresh run at either threshold converged. The benches now set the thresholds with alterparam and reset the circuit before the transient.
