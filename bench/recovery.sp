return to baseline after 30 ke- with 5 nA compensated
.include ../spice/channel.sp
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/supplies.sp
.include fixtures/analog.sp
.include fixtures/idle.sp

vpd_src pd_source 0 0

* 30 ke- photon at 1 us; the run starts from the operating point, where the compensation loop is already settled
iphoton 0 in pulse(0 {30000*1.602e-19/5n} 1u 1n 1n 4n 1)

* breakpoints every 5 ns from just before the photon until both discriminators have
* switched back, so that no step spans a regenerative edge of a discriminator
vbound bound 0 pulse(0 1m 0.99u 5n 5n 0 10n 201)
rbound bound 0 1k

.options method=gear
.save v(xchan.out)

.control
tran 1n 151u 0 20n
meas tran base avg v(xchan.out) from=0.5u to=0.99u
meas tran low min v(xchan.out) from=1u to=3u
let excursion = base - low
let band = 0.01*excursion
let outside = abs(v(xchan.out) - base) gt band
let after = time gt 1.05u
let last = vecmax(outside*after*time)
let return_us = (last - 1u)*1e6
echo "return_us = $&return_us"
let excursion_mv = excursion*1e3
echo "excursion_mv = $&excursion_mv"
.endc

.end
