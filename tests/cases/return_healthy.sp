return measurement on a healthy pulse pair
* 8 mV/ke-, so 20 mV for 2.5 ke- and 240 mV for 30 ke-. the large pulse returns through the
* baseline to an overshoot of 2 %, which falls back inside the 1 % band 0.85 us after the photon
.param small_at=1u small_charge=2500 large_at=21u large_charge=30000
.csparam small_at={small_at} small_charge={small_charge} large_at={large_at} large_charge={large_charge}
vout out 0 pwl(0 0.7 1u 0.7 1.05u 0.68 1.6u 0.7 21u 0.7 21.05u 0.46 21.6u 0.7 21.65u 0.7048 22.05u 0.7)
rout out 0 1k

.include return_run.sp

.end
