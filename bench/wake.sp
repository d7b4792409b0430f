wake-up after 1 ms of power-down to correct counting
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
.include fixtures/logic.sp
.include fixtures/idle.sp

* 20 us enabled, then asleep in power-down (1 ms, 10 ms off CI)
* the reference run holds pd low (sleep = 0) and sees the same photons from 3 us,
* because the photons themselves move the baseline
.param asleep = 1m
.csparam asleep_time = {asleep}
.param sleep = 1 first = {asleep + 21u}
vpd_src pd_source 0 pwl(0 0 20u 0 20.001u {sleep*vddd} {asleep + 20u} {sleep*vddd} {asleep + 20.001u} 0)

* 10 ke- photons every 2 us from 1 us after pd falls
iphoton 0 in pulse(0 {10000*1.602e-19/5n} {first} 1n 1n 4n 2u 20)

* breakpoints every 5 ns across each change of pd and the photon after wake, so that no
* step spans a regenerative edge of a sleeping or waking discriminator
* the top lasts 5 ns, because ngspice reads a zero width as the length of the run and
* then sets no breakpoint after the first rise
vbound_sleep bound_sleep 0 pulse(0 1m 19.99u 5n 5n 5n 20n 50)
rbound_sleep bound_sleep 0 1k
vbound_wake bound_wake 0 pulse(0 1m {asleep + 19.99u} 5n 5n 5n 20n 100)
rbound_wake bound_wake 0 1k

* reset, then one exposure through the whole run
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 300n 0 301n {vddd})
vshutter_src shutter_source 0 pwl(0 0 1u 0 1.001u {vddd})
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

* reference, enabled throughout
* with a 100 ns step limit the baselines sampled from 5 us after wake on agree with those of
* a 20 ns limit to 2 e-, and the power-down no longer takes 50000 steps
alterparam sleep = 0
alterparam first = 3u
reset
tran 1n 44u 0 100n
wrdata wake_reference.txt v(xchan.out) v(counted)

* wake after the power-down
let first_photon = asleep_time + 21u
let stop = asleep_time + 62u
set first_photon = "$&first_photon"
alterparam sleep = 1
alterparam first = $first_photon
reset
tran 1n $&stop 0 100n
wrdata wake.txt v(xchan.out) v(counted)
.endc
.end
