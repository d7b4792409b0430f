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

* 2.5 ke- photon for the gain, then 30 ke- once it has returned. the run starts from the operating
* point, where the compensation loop is already settled
.param small_at=1u small_charge=2500 large_at=21u large_charge=30000
.csparam small_at={small_at} small_charge={small_charge} large_at={large_at} large_charge={large_charge}
iphoton_small 0 in pulse(0 {small_charge*1.602e-19/5n} {small_at} 1n 1n 4n 1)
iphoton_large 0 in pulse(0 {large_charge*1.602e-19/5n} {large_at} 1n 1n 4n 1)

* breakpoints every 1 ns over both peaks, because the 20 ns step limit read the small photon's
* peak 7 % high at slow_cold. the top is as long as an edge, because ngspice reads a zero width as
* the length of the run and then sets no breakpoint after the first rise
vbound_small bound_small 0 pulse(0 1m {small_at - 10n} 1n 1n 1n 4n 30)
vbound_large bound_large bound_small pulse(0 1m {large_at - 10n} 1n 1n 1n 4n 30)

* breakpoints every 5 ns until both discriminators have switched back after the large photon,
* so that no step spans a regenerative edge
vbound bound bound_large pulse(0 1m {large_at - 10n} 5n 5n 5n 20n 100)
rbound bound 0 1k

.options method=gear
.save v(xchan.out)

.control
tran 1n 151u 0 20n
let output = v(xchan.out)
.endc

* return time, after the excursion check
.include fixtures/return.sp

.end
