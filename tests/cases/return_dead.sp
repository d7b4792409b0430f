return measurement on a dead channel at the supply
* the residue is proportional to the charge, 6 uV and 72 uV, so only the gain's floor can reject it
.param small_at=1u small_charge=2500 large_at=21u large_charge=30000
.csparam small_at={small_at} small_charge={small_charge} large_at={large_at} large_charge={large_charge}
vout out 0 pwl(0 1.2 1u 1.2 1.05u 1.199994 1.6u 1.2 21u 1.2 21.05u 1.199928 21.6u 1.2)
rout out 0 1k

.include return_run.sp

.end
