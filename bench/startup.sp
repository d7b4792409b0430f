power-on from discharged nodes with pd held, then wake, to correct counting
.include ../spice/channel.sp
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/analog.sp
.include fixtures/logic.sp
.include fixtures/idle.sp

* every supply ramps over 10 us from 0 V, and sits at its level for the operating point
* that sets the window; the reference run (cold = 0) starts from that operating point
* with pd held low and sees the same photons
.param cold = 1
vdda vdda 0 dc {vdd} pwl(0 {(1-cold)*vdd} 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 {(1-cold)*vddd} 10u {vddd})
vperiphery periphery_supply 0 dc {vdd} pwl(0 {(1-cold)*vdd} 10u {vdd})

* pd follows vddd until 20 us after the ramp, then powers down again from 60 to 62 us
vpd_src pd_source 0 pwl(0 0 10u {cold*vddd} 30u {cold*vddd} 30.001u 0
+ 60u 0 60.001u {cold*vddd} 62u {cold*vddd} 62.001u 0)

* 10 ke- photons every 5 us from 1 us after pd falls
iphoton 0 in pulse(0 {10000*1.602e-19/5n} 31u 1n 1n 4n 5u 98)

* breakpoints every 5 ns across each change of pd and the photon after it, so that no
* step spans a regenerative edge of a waking or sleeping discriminator
* the top lasts 5 ns, because ngspice reads a zero width as the length of the run and
* then sets no breakpoint after the first rise
vbound_wake bound_wake 0 pulse(0 1m 29.99u 5n 5n 5n 20n 100)
rbound_wake bound_wake 0 1k
vbound_sleep bound_sleep 0 pulse(0 1m 59.99u 5n 5n 5n 20n 125)
rbound_sleep bound_sleep 0 1k

* reset once the supplies are up, shutter opened by the wake schedule, topen after pd falls
.param topen = 4u
vrst_src rst_source 0 pwl(0 0 11u 0 11.001u {vddd} 11.5u {vddd} 11.501u 0 12u 0 12.001u {vddd})
vshutter_src shutter_source 0 pwl(0 0 {30u + topen} 0 {30.001u + topen} {vddd})
vclk_src clk_source 0 0
vdin_src din_source 0 0
vload_src load_source 0 0

.options method=gear
.control
save v(xchan.out) v(counted)
op
let baseline = v(xchan.out)
* window at 6 and 16 ke- at the typical gain of 8 uV/e-
let low = baseline - 6000 * 8u
let high = baseline - 16000 * 8u
alterparam thl = $&low
alterparam thh = $&high
echo "baseline_v = $&baseline"
set wr_singlescale
set wr_vecnames

* reference, enabled throughout from the operating point
* the baselines are sampled 50 ns before each photon, where the output moves slowly, and the
* pulses are resolved by the step control, so a 500 ns step limit gives the figures of 50 ns
alterparam cold = 0
reset
tran 1n 525u 0 500n
wrdata startup_reference.txt v(xchan.out) v(counted)

* start-up from discharged nodes
alterparam cold = 1
reset
tran 1n 525u 0 500n uic
wrdata startup.txt v(xchan.out) v(counted)
.endc
.end
