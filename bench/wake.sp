wake-up after 1 ms of power-down and from the steady power-down state, to correct counting
.include ../spice/channel.sp
.include ../spice/csa.sp
.include ../spice/bias.sp
.include ../spice/disc.sp
.include ../spice/trimdac.sp
.include ../spice/testcap.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixtures/periphery.sp
.include fixtures/supplies.sp
.include fixtures/column.sp
.include fixtures/logic_modes.sp
.include fixtures/idle.sp

* power-down from rise to fall; steady = 1 starts from the operating point with pd high,
* which stands for a power-down of any length. The reference run holds pd low and sees
* the same photons from 3 us, because the photons themselves move the baseline.
.param asleep = 1m
.csparam asleep_time = {asleep}
.param sleep = 1 steady = 0 rise = 20u fall = {asleep + 20u}
vpd_src pd_source 0 pwl(0 {steady*vddd} {rise} {steady*vddd} {rise + 1n} {sleep*vddd}
+ {fall} {sleep*vddd} {fall + 1n} 0)

* wake schedule: the shutter opens topen after pd falls
.param topen = 4u open = {fall + topen}
.csparam topen_time = {topen}
vshutter_src shutter_source 0 pwl(0 0 {open} 0 {open + 1n} {vddd})

* 10 ke- photons every 2 us from 1 us after pd falls
.param first = {fall + 1u}
iphoton 0 in pulse(0 {10000*1.602e-19/5n} {first} 1n 1n 4n 2u 20)

* breakpoints every 5 ns across each change of pd and the photon after wake, so that no
* step spans a regenerative edge of a sleeping or waking discriminator
* the top lasts 5 ns, because ngspice reads a zero width as the length of the run and
* then sets no breakpoint after the first rise
vbound_sleep bound_sleep 0 pulse(0 1m {rise - 10n} 5n 5n 5n 20n 50)
rbound_sleep bound_sleep 0 1k
vbound_wake bound_wake 0 pulse(0 1m {fall - 10n} 5n 5n 5n 20n 200)
rbound_wake bound_wake 0 1k

* reset, then the configuration shifted in while the shutter is closed
* {single, test_en, mask, trim_h, trim_l}: {0, 0, 0, 16, 16} for the window copy of the
* logic and {1, 0, 0, 16, 16} for the single-threshold copy
vrst_src rst_source 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
vclk_src clk_source 0 pwl(0 0
+ 0.14u 0 0.141u {vddd} 0.15u {vddd} 0.151u 0 0.16u 0 0.161u {vddd} 0.17u {vddd} 0.171u 0
+ 0.18u 0 0.181u {vddd} 0.19u {vddd} 0.191u 0 0.2u 0 0.201u {vddd} 0.21u {vddd} 0.211u 0
+ 0.22u 0 0.221u {vddd} 0.23u {vddd} 0.231u 0 0.24u 0 0.241u {vddd} 0.25u {vddd} 0.251u 0
+ 0.26u 0 0.261u {vddd} 0.27u {vddd} 0.271u 0 0.28u 0 0.281u {vddd} 0.29u {vddd} 0.291u 0
+ 0.3u 0 0.301u {vddd} 0.31u {vddd} 0.311u 0 0.32u 0 0.321u {vddd} 0.33u {vddd} 0.331u 0
+ 0.34u 0 0.341u {vddd} 0.35u {vddd} 0.351u 0 0.36u 0 0.361u {vddd} 0.37u {vddd} 0.371u 0
+ 0.38u 0 0.381u {vddd} 0.39u {vddd} 0.391u 0)
vdin_src din_source 0 pwl(0 0
+ 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0)
vdin_single_src din_single_source 0 pwl(0 0 0.13u 0 0.131u {vddd} 0.15u {vddd} 0.151u 0
+ 0.19u 0 0.191u {vddd} 0.21u {vddd} 0.211u 0 0.29u 0 0.291u {vddd} 0.31u {vddd} 0.311u 0)
vload_src load_source 0 pwl(0 0 0.4u 0 0.401u {vddd} 0.44u {vddd} 0.441u 0)

.options method=gear
.control
save v(xchan.out) v(counted) v(counted_single) v(pd)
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
alterparam open = 1u
reset
tran 1n 44u 0 100n
wrdata wake_reference.txt v(xchan.out) v(counted) v(counted_single)

* wake after the timed power-down, the shutter opened topen after pd falls
let fall_time = asleep_time + 20u
let first_time = fall_time + 1u
let open_time = fall_time + topen_time
let stop = fall_time + 42u
set first_time = "$&first_time"
set open_time = "$&open_time"
alterparam sleep = 1
alterparam first = $first_time
alterparam open = $open_time
reset
tran 1n $&stop 0 100n
wrdata wake_timed.txt v(xchan.out) v(counted) v(counted_single) v(pd)

* wake from the steady power-down state, pd falling at 1 us
let open_time = 1u + topen_time
set open_time = "$&open_time"
alterparam steady = 1
alterparam rise = 0.5u
alterparam fall = 1u
alterparam first = 2u
alterparam open = $open_time
reset
tran 1n 43u 0 100n
wrdata wake_steady.txt v(xchan.out) v(counted) v(counted_single) v(pd)
.endc
.end
