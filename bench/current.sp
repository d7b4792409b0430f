analog supply current, enabled and in power-down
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

* power-down from 5 us
vpd_src pd_source 0 pwl(0 0 5u 0 5.001u {vddd})

* breakpoints every 5 ns across the rise of pd, so that no step spans a regenerative
* edge of a discriminator going to sleep
* the top lasts 5 ns, because ngspice reads a zero width as the length of the run and
* then sets no breakpoint after the first rise
vbound bound 0 pulse(0 1m 4.99u 5n 5n 5n 20n 50)
rbound bound 0 1k

.options method=gear
.save i(vdda)

* one run at the operating leakage and one without, because the krummenacher branches draw
* ikrum less the leakage from vdda. the power-down window starts 1.05 ms after pd rises, since
* the bias lines settle on nA currents. the 1 us step limit gives the same figures as 100 ns.
.control
tran 10n 1.105m 0 1u
let idd = -i(vdda)
meas tran idd_on_5 avg idd from=2u to=4.9u
meas tran idd_pd_5 avg idd from=1.055m to=1.105m
let on_5 = idd_on_5*1e6
let pd_5 = idd_pd_5*1e9
set on_5 = "$&on_5"
set pd_5 = "$&pd_5"

alterparam leakage = 0
reset
tran 10n 1.105m 0 1u
let idd = -i(vdda)
meas tran idd_on_0 avg idd from=2u to=4.9u
meas tran idd_pd_0 avg idd from=1.055m to=1.105m
let idd_on_0_ua = idd_on_0*1e6
let idd_pd_0_na = idd_pd_0*1e9
let idd_on_ua = $on_5
let idd_pd_5_na = $pd_5
let idd_pd_na = idd_pd_0_na
if idd_pd_5_na > idd_pd_0_na
  let idd_pd_na = idd_pd_5_na
end
echo "idd_on_ua = $&idd_on_ua"
echo "idd_on_0_ua = $&idd_on_0_ua"
echo "idd_pd_0_na = $&idd_pd_0_na"
echo "idd_pd_5_na = $&idd_pd_5_na"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
