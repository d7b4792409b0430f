# Transient stops at the periphery's bias master

The supply-current run at typical stopped with 'timestep too small' 0.5 us after pd rose, naming the periphery's bias master (xperiphery.master_bn) as the node in trouble, and the trim ramps had stopped the same way. Each master is fed by an ideal current source, which nothing limits in an iterate far from the solution. A kit diode (dpantenna) from each master to the periphery's supply now stands for the source's compliance, and the supply-current run completes at typical and fast (sign-off run).

The start-up run at fast then stopped 0.2 us after pd fell, naming the clamp diode on master_bn (sign-off run). That run starts from discharged nodes while the supplies ramp; why the clamp stops it there was not found. The row has no figure at fast and stands in the pending list; 141, 286 and 251 us at typical, slow and slow_cold.
