return measurement on a large pulse half as large as the small one predicts
.param small_at=1u small_charge=2500 large_at=21u large_charge=30000
.csparam small_at={small_at} small_charge={small_charge} large_at={large_at} large_charge={large_charge}
vout out 0 pwl(0 0.7 1u 0.7 1.05u 0.68 1.6u 0.7 21u 0.7 21.05u 0.58 21.6u 0.7)
rout out 0 1k

.include return_run.sp

.end
