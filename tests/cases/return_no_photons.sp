return measurement on a deck that gives no photon times or charges
vout out 0 pwl(0 0.7 1u 0.7 1.05u 0.68 1.6u 0.7 21u 0.7 21.05u 0.46 21.6u 0.7)
rout out 0 1k

.include return_run.sp

.end
